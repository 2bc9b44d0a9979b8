#!/bin/sh
# Ends the ngspice worker above this shell, for the engine test of a worker that dies.
# Only a spawned multiprocessing child whose shells carry AVTRUNC_END_WORKER=1 is ended.
[ "$AVTRUNC_END_WORKER" = 1 ] || { echo "end_worker.sh: AVTRUNC_END_WORKER is not set" >&2; exit 1; }
pid=$$
while [ "$(cat /proc/$pid/comm)" = sh ]; do
    pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
if tr '\0' ' ' < /proc/$pid/cmdline | grep -q spawn_main; then
    kill -9 "$pid"
else
    echo "end_worker.sh: process $pid is not a spawned worker" >&2
    exit 1
fi
