.. ============================================================================
.. noise.rst    Jitter budget at 1.0 GHz, typical corner
.. ============================================================================

Jitter budget
=============

1. Method
---------

The ``noise`` bench (``scripts/noise.py``, decks in ``benches/noise/``) estimates the rms
jitter of the output from 10 kHz to 25 MHz at 1.0 GHz (N = 20) at the typical corner. The
figure is an estimate from simulated sensitivities and device noise, because ngspice has
no periodic noise analysis and its devices are silent in transient. The jitter of a
noiseless transient is never used.

Each source is measured at its own operating point and shaped to output phase by its
closed-loop transfer function, built from the same loop values as the linear check
(``scripts/linear.py``). The loop values are the model parameters of the same run at tt,
taken on the band and V_C of the N = 20 lock point with the lock point's own Koc. With
G(s) the open-loop gain, the transfer functions are these:

* a pump noise current i gives phi_out = (2 pi N / Icp) G/(1+G) i,
* a voltage at V_ctrl gives phi_out = 2 pi Kof / s / (1+G),
* a voltage at the integrator output reaches V_C through the R_vc C_vc pole and gives
  phi_out = 2 pi Koc H_vc(s) / s / (1+G),
* the reference phase gives phi_out = N G/(1+G),
* the ring's own phase gives phi_out = 1/(1+G).

The noise of R2 and R4 is placed in series with each resistor with the pump output open,
and reaches both V_ctrl and the c2 node, which the integrator follows into V_C. The
coarse path carries Koc, about 16 times Kof at this lock point, so every nV/√Hz left on
V_C costs far more than on V_ctrl. Split tuning keeps the fine gain small so that the
control voltage is less sensitive to noise (*A 4.2 GHz PLL Frequency Synthesizer with an
Adaptively Tuned Coarse Loop*, Wu, Hanumolu, Mayaram and Moon, Section II), and the
budget uses the fine and coarse loop gains of its linear model (Section III).

The ring's phase noise follows the linear time-variant model of *A General Theory of Phase
Noise in Electrical Oscillators* (Hajimiri and Lee, Section III). The impulse sensitivity
function of each ring node comes from small charge kicks in one transient of the
extracted ring at its lock point, and each device's noise from ``.noise`` at bias points
of the cycle. White noise acts through the rms of the effective impulse sensitivity
function and flicker through its mean. The ring is given as S_phi = white/f² +
flicker/f³.

Every density is one-sided. The output phase noise is integrated over a log grid of
4000 points, and sigma_t = sqrt(integral of S_phi) / (2 pi f0). Each source's share is its
part of the variance, so the shares add up to 100%.

2. Sources
----------

The sources and the way each is measured are listed below. Every ``.noise`` run uses the
default sparse solver, since KLU gives wrong ``.noise`` results, and a log that names KLU
fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Source
     - Enters at
     - Measurement
   * - ``ring``
     - oscillator phase
     - Impulse sensitivity function and ``.noise`` of the extracted ring at the lock point.
   * - ``pump``
     - pump output
     - ``loop_pump.sp``: bias block and pump with UP and DN both on, output held at V_ref,
       noise current from 1 kHz to 100 MHz. In lock the pump conducts only during the PFD's
       reset overlap, so the density is weighted by t_reset fref. The reference current
       from the bias block is included.
   * - ``r2``, ``r4``
     - filter
     - 4kTR of the res_high_po values that the filter deck of the parameter measurement
       reads, at the header's temperature. No ``.noise`` run is made for them.
   * - ``ota``
     - integrator output
     - ``loop_ota.sp``: the folded-cascode OTA as a follower into the V_C filter, with its
       bias from the bias block. C3 outweighs the capacitance on the summing node by about
       1000 times, so the integrator's noise gain is 1.
   * - ``rvc``
     - integrator output
     - 4kTR of R_vc from the filter deck, in series between the integrator and V_C.
   * - ``vref``
     - integrator output
     - ``loop_vref.sp``: the V_ref tap of the bias block with its own 120 pF decoupling.
       The OTA's non-inverting input is V_ref, so the tap's noise appears at the integrator
       output with a gain of 1.
   * - ``reference``
     - PFD input
     - A crystal reference with a floor of -150 dBc/Hz, which is an assumption of the
       design, not a measurement.

3. Results
----------

The table below gives each source's jitter and share at tt, from the run named in
section 5. The total is the root of the summed variances.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Source
     - Jitter (ps rms)
     - Share of variance (%)
   * - ``ring``
     - 4.37
     - 65.8
   * - ``pump``
     - 1.31
     - 5.9
   * - ``r2``
     - 0.60
     - 1.2
   * - ``r4``
     - 0.60
     - 1.2
   * - ``ota``
     - 1.48
     - 7.5
   * - ``rvc``
     - 2.10
     - 15.2
   * - ``vref``
     - 0.92
     - 2.9
   * - ``reference``
     - 0.23
     - 0.2
   * - Total
     - 5.39
     - 100.0

The specification's limit is 12 ps and its stretch goal is 10 ps, and the estimate of
5.39 ps meets both. The ring gives 66% of the variance, 4.37 ps against the 2.5 ps that
Cuplin architecture, section 4, allots to the oscillator. The coarse path (OTA, R_vc and
V_ref) gives 2.73 ps against its 4.5 ps, and the pump and filter give 1.56 ps against
1.5 ps. The free-running ring gives -96.6 dBc/Hz at 1 MHz from 1000.5 MHz, which can be
held against published rings of similar power and frequency. Before the filter was
re-balanced (Design failures, note 4.12) the same bench gave 6.36 ps at commit 8f7cdbe,
with R4 at 1.08 ps and R_vc at 2.59 ps: the lower R4 and the larger C_vc of the present
filter lower both lines, and the wider loop filters more of the ring.

The output phase noise of each source is plotted below (``make noise`` writes the plot
from the run's ``phase_noise.csv``).

.. image:: phase_noise.png
   :width: 90%

4. Omissions
------------

The following are not in the budget:

* The PFD and divider edge noise. It is not cheap to get from ``.noise``, because the
  edges are large-signal events, so it is left out.
* The integrator's sampling noise (kT/C of Cs, equivalent to 4kT R3 at its input). It
  reaches V_C through 1/(s R3 C3), which is below 2·10⁻⁴ at 10 kHz.
* The V_ref term that the integrator integrates through Cs, for the same reason.
* Noise folding by the pump's pulsed conduction. The pump density is weighted by its
  conduction fraction only.
* Supply noise and the logic's switching, which are deterministic or outside the IP.

5. Run
------

The figures of section 3 come from the ``noise`` bench at tt in the clean-clone CI run of
commit 18930f0, with the schematic blocks and the extracted oscillator. The bench took
the model parameters from the run's store, which the loop and model benches at tt had
filled, and its noise decks and the ring's runs took 10.1 minutes, two ngspice runs at
once, beside the run's other benches. The jitter is judged at the typical corner only, as
the specification gives it, and no other corner or temperature was run.
