* ============================================================================
* ring_spread.inc    Spread of twenty ring periods after a delay
* ============================================================================

* Every edge is preset to -1 before its measure, because a failed meas keeps
* its old value. A run with fewer than 21 rising crossings after $tdelay
* leaves the spread at -1.
let diff = v(outp) - v(outn)
let edges = vector(21)*0 - 1
let edge_index = 0
while edge_index < 21
  let edge_at = -1
  let rise_count = edge_index + 1
  set rise_count = "$&rise_count"
  meas tran edge_at when diff=0 rise=$rise_count td=$tdelay
  let edges[edge_index] = edge_at
  let edge_index = edge_index + 1
end

* periods and their spread
let spread = -1
if vecmin(edges) > 0
  let periods = vector(20)*0
  let edge_index = 0
  while edge_index < 20
    let periods[edge_index] = edges[edge_index + 1] - edges[edge_index]
    let edge_index = edge_index + 1
  end
  if vecmin(periods) > 0
    let spread = (vecmax(periods) - vecmin(periods))/mean(periods)
  end
end
