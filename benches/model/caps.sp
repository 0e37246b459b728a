Cuplin integrator capacitors at this corner
* ============================================================================
* caps.sp    Sampling and integrating capacitors from their netlist lines
* ============================================================================

.include @HEADER@
.include @NETLIST@

* Each capacitor is driven on its first pin and read through the source on
* its second, so the current is the plate-to-plate capacitance alone.
@INSTANCES@

.control
ac lin 1 @FREQ@ @FREQ@
let w = 2*pi*@FREQ@
@MEASURES@
.endc
.end
