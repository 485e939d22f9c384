#!/bin/sh
# Kill the calling ngspice session

# Walk up from the parent because system() may put a shell in between
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        kill -KILL "$pid"
        exit 0
    fi
    pid=$(awk '{ print $4 }' "/proc/$pid/stat")
done
echo "kill_ngspice: no ngspice above process $$" >&2
exit 1
