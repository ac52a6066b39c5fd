#!/bin/sh
# ngspice CPU time

# Walk up from this script to the ngspice process that runs it
pid=$PPID
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{printf "ngspice cpu time %.1f s\n", ($14 + $15) / tick}' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
echo "error: no ngspice process runs this script" >&2
exit 1
