#!/bin/sh
# Stands in for ngspice in the table tests: it answers the version query and fails every deck.
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo "Error: this stand-in refuses every deck" >&2
exit 1
