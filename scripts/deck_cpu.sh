#!/bin/sh
# CPU minutes of the ngspice run that calls this from its control section (shell command), as bench_cpu_min
pid=$PPID
while [ "$pid" -gt 1 ]; do
    stat=$(cat /proc/$pid/stat) || exit 1
    comm=${stat#*(}
    comm=${comm%%)*}
    if [ "$comm" = ngspice ]; then
        echo "${stat##*) }" | awk -v hz="$(getconf CLK_TCK)" '{ printf "bench_cpu_min = %.4f\n", ($12 + $13) / hz / 60 }'
        exit 0
    fi
    set -- ${stat##*) }
    pid=$2
done
echo "deck_cpu: no ngspice process above $PPID" >&2
exit 1
