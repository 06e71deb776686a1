#!/bin/sh
# Stands in for ngspice in the table tests: it answers the version query and exits cleanly without
# writing any plot, like a run whose analyses never started.
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo "Note: no analysis was run"
exit 0
