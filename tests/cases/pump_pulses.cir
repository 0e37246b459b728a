* ============================================================================
* pump_pulses.cir    Pump output with current pulses of known charge
* ============================================================================

* amp flows into out for width once every 20 ns from 3.2 ns. extra adds one
* more charge of amp times 2 ns in the cycle from 42.5 to 62.5 ns only.
.param amp = 40u  width = 1n  extra = 0

Vout   out  0  0.9
Ipulse 0    out  pulse(0 {amp} 3.2n 10p 10p {width} 20n)
Iextra 0    out  pwl(0 0 50n 0 50.01n {extra*amp} 52.01n {extra*amp} 52.02n 0)
