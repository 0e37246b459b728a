* ============================================================================
* static_power.inc    Static supply power of one delay cell
* ============================================================================

* The cell on vcell holds its input low from 0.5 to 1.9 ns and high from 12
* to 15.9 ns. Both averages are preset negative, so a missing supply or a
* current of the wrong sign prints nothing. meas clips a window at the end of
* the run, so a run that stops inside the second window is refused as well.
let i_low  = -1
let i_high = -1
let t_end  = time[length(time) - 1]
let i_cell = -i(vcell)
meas tran i_low  AVG i_cell FROM=0.5n TO=1.9n
meas tran i_high AVG i_cell FROM=12n  TO=15.9n
if (i_low gt 0) & (i_high gt 0) & (t_end ge 15.9n)
  let power_uw = 0.5e6*v(vcell)[0]*(i_low + i_high)
  echo "power_uw = $&power_uw"
else
  echo "The cell's supply current was not found, so no power is printed."
end
