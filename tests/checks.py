"""Shared helpers of the script tests"""

import sys

failures = 0


def check(name, ok):
    global failures
    print(("pass: " if ok else "FAIL: ") + name)
    failures += not ok


def fails(error_type, function, *arguments):
    """The message of the expected error, or an empty string when none is raised."""
    try:
        function(*arguments)
    except error_type as error:
        return str(error)
    return ""


def finish():
    print(f"{failures} failed")
    sys.exit(1 if failures else 0)
