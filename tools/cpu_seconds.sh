#!/bin/sh
# Prints the CPU time of the ngspice process that runs it (from its shell command).
# The ngspice built here reports only elapsed time through rusage.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "cpu_seconds.sh: not run from ngspice" >&2
    exit 1
fi
# utime and stime are fields 14 and 15, after the parenthesised name
sed 's/^.*) //' /proc/$pid/stat | awk -v tick="$(getconf CLK_TCK)" \
    '{printf "\nTotal CPU time (seconds) = %.2f\n", ($12 + $13) / tick}'
