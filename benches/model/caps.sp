model caps: capacitance of each cap_cmim size of the netlist at the corner
.include $SIGNOFF_HEADER

$CAPACITORS

.control
set num_threads=1
op
$PRINT
.endc
.end
