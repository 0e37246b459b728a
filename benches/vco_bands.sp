vco bench
* ============================================================================
* vco_bands.sp Band overlap of the ring with its buffer load
* ============================================================================

.include vco_fixture.inc

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set noaskquit
.include measure/band_sweep.inc

* ----------------------------------------------------------------------------
* Band figures
* ----------------------------------------------------------------------------
.include measure/vco_bands.inc
.endc
.end
