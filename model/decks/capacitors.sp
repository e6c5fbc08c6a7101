Kolvi biquad capacitors at the corner, each group and side as drawn
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $CAPACITORS

.control
set num_threads=1
set filetype=ascii
ac lin 1 1k 1k
write capacitors.raw
.endc
.end
