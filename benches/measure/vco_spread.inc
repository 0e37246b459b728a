* ============================================================================
* vco_spread.inc    Worst period spread over the control grid
* ============================================================================

* spreads holds one ratio a grid point, and -1 where a run gave too few edges.
* A point without its twenty periods is reported as an error and then no
* figure is printed, so a ring that stops can never pass as a steady one.
let missing = 0
let worst = 0
let worst_point = 0
let point = 0
while point < length(spreads)
  if spreads[point] < 0
    let missing = missing + 1
  else
    if spreads[point] > worst
      let worst = spreads[point]
      let worst_point = point
    end
  end
  let point = point + 1
end
let worst_pct = 100*worst

if missing = 0
  echo "period_spread_pct = $&worst_pct"
  echo "period_spread_point = $&worst_point"
else
  echo "Error: $&missing control points gave fewer than 21 rising edges"
end
