#!/bin/sh
# CPU seconds of the calling ngspice

# find the ngspice process above this shell
pid=$$
while [ "$pid" -gt 1 ]; do
    name=$(cat "/proc/$pid/comm" 2>/dev/null)
    if [ "$name" = ngspice ]; then
        break
    fi
    pid=$(awk '{print $4}' "/proc/$pid/stat" 2>/dev/null)
    if [ -z "$pid" ]; then
        pid=1
    fi
done
if [ "$pid" -le 1 ]; then
    echo "cpu_seconds: no ngspice process calls this script" >&2
    exit 1
fi

# add user and system time, in clock ticks
# A leading newline keeps the figure off the end of a progress line.
ticks=$(getconf CLK_TCK)
awk -v ticks="$ticks" '{printf "\ncpu_s = %.2f\n", ($14 + $15) / ticks}' "/proc/$pid/stat"
