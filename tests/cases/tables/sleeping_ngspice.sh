#!/bin/sh
# Stands in for ngspice in the table tests: it answers the version query, then leaves its process
# number in the run folder and sleeps where a sweep would run.
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo $$ > stand_in.pid
exec sleep 60
