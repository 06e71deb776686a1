* a bench that runs and measures nothing, so the comparison finds no result lines
.control
echo nothing measured
.endc
