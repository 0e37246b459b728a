* ============================================================================
* ring_freq.inc    Ring frequency over eight periods, in MHz
* ============================================================================

* Both edges are preset to -1, so a run with fewer than nine rising
* crossings after $tdelay leaves f at -1 instead of a stale value.
let diff = v(outp) - v(outn)
let edge_first = -1
let edge_last  = -1
meas tran edge_first when diff=0 rise=1 td=$tdelay
meas tran edge_last when diff=0 rise=9 td=$tdelay
let f = -1
if (edge_first > 0) & (edge_last > edge_first)
  let f = 8/(edge_last - edge_first)/1e6
end
