.. ============================================================================
.. flow.rst    Control logic through the stock OpenROAD flow
.. ============================================================================

Control logic layout flow
=========================

1. Flow
-------

The control logic (top ``cuplin_ctrl``, ``logic/``) is taken from SystemVerilog to a
routed layout by the stock OpenROAD flow scripts on the sky130hd platform. The script
``flow/flow.sh`` runs the flow from synthesis to its finish stage with the settings in
``flow/config.mk`` and the constraints in ``flow/cuplin_ctrl.sdc``. Synthesis reads the
sources with the slang frontend built into Yosys. The flow's own folder is read-only, so
every result, log and report is written under the run's folder.

The ``flow`` bench (``make flow``) runs the script and reads the final reports with
``scripts/flow_report.py``. A missing report or a line that cannot be read fails the
bench. The design's settings are listed below. Settings not listed keep the platform's
defaults.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Setting
     - Value
     - Purpose
   * - ``CORNERS``
     - ``slow fast``
     - Both corners timed and repaired in one session
   * - ``SLOW_LIB_FILES``
     - ``ss_n40C_1v60``
     - Slow standard-cell view
   * - ``FAST_LIB_FILES``
     - ``ff_n40C_1v95``
     - Fast standard-cell view
   * - ``CORE_UTILIZATION``
     - 40%
     - Core area from the synthesised cell area
   * - ``PLACE_DENSITY``
     - 0.60
     - Global placement target
   * - ``ADDER_MAP_FILE``
     - empty
     - Adders mapped by ABC instead of the platform's half-adder cells
   * - ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - Hold repair margin
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 1
     - Stock repair after the clock tree replaced by ``POST_CTS_TCL``
   * - ``POST_CTS_TCL``
     - ``flow/post_cts.tcl``
     - Constraints read again on the built tree, then repair and legalisation
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/final_corners.tcl``
     - Worst setup and hold slack of each corner (``6_corners.rpt``)
   * - ``NUM_CORES``
     - 2
     - Threads of each OpenROAD step

The PDK has no standard-cell view at 125 C or at 1.71 V. Both views are therefore at a
supply outside the 1.71 to 1.89 V range, on the pessimistic side. At 1.60 V the cold slow
view is slower than the 100 C one. The routed block of the flow bench's run on commit
8c5e10e, timed again with ``ss_100C_1v60`` in a separate OpenSTA session outside the
bench, had a worst setup slack of 1.159 ns against 0.672 ns with the cold view.

The half-adder map builds the 10-bit divided-clock counter as a ripple carry. With it,
the counter missed its 5 ns period by 0.23 ns at the cold slow corner after routing, and
the flow's repair could not recover it.

Both corners use the one set of parasitics that the flow extracts after routing.

2. Constraints
--------------

The logic has two clocks. The reference clock ``clk`` runs every unit. The divided clock
``fb`` runs the frequency counter alone. It is at 40 to 50 MHz in lock, but a band search
visits bands far above the target, so its domain is timed at 200 MHz. The clocks are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Clock
     - Port
     - Period (ns)
     - Uncertainty, setup and hold (ns)
   * - ``clk``
     - ``clk``
     - 20.0
     - 0.20 and 0.05
   * - ``fb``
     - ``fb``
     - 5.0
     - 0.20 and 0.05

The two clocks are asynchronous. The window toggle reaches the divided-clock side
through two flip-flops, the done toggle comes back through two reference flip-flops, and
the count is read only after done, while it is static. Every path between the two clocks
keeps a bound of 10 ns (half a reference period) by ``set_max_delay
-ignore_clock_latency``, and only its hold check is removed. No clock groups or full
false paths are used, so no crossing path leaves the timing.

Every cell and net delay is derated by 5%, early and late, at both corners. The port
constraints are given in the following table. They count from the mean clock arrival at
the reference-clock registers once the tree is built.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Constraint
     - Value
   * - Input delay, every input except the clocks
     - 0 to 4.0 ns (20% of the reference period)
   * - Output delay, every output
     - 0 to 4.0 ns (20% of the reference period)
   * - Input driver
     - ``sky130_fd_sc_hd__buf_2``
   * - Output load
     - 10 fF

3. Timing repair
----------------

The stock flow repairs timing after placement, after the clock tree and after global
routing. The repair after the tree is replaced by ``flow/post_cts.tcl``. It marks the
tree as built and reads the constraints again, so the port delays follow the tree's
arrival, and then repairs setup and hold with a 0.05 ns hold margin and legalises the
placement. The constraints file is passed under its own variable (``CUPLIN_SDC``)
because the flow clears ``SDC_FILE`` before this step.

The flow's ``make lvs`` does not run as installed and is not used. Layout versus
schematic and the sign-off DRC deck are not run on this block.

4. Results
----------

The figures below come from ``signoff sim signoff/cuplin.toml flow --out
build/runs/flow`` on commit 6e191f0. The slack is taken after routing, from the flow's
final timing session with the extracted parasitics, and the worst of the two corners is
judged. The violations are the detailed router's DRC count after its last iteration plus
the nets that the final antenna check flags after the router's antenna repair.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Setup slack, slow corner (ns)
     - 0.612
     - at least 0
   * - Setup slack, fast corner (ns)
     - 3.650
     - at least 0
   * - Hold slack, slow corner (ns)
     - 0.335
     - at least 0
   * - Hold slack, fast corner (ns)
     - 0.070
     - at least 0
   * - Routing DRC violations
     - 0
     - 0
   * - Antenna violations (nets)
     - 0
     - 0
   * - Standard cells, tap cells included
     - 1926
     -
   * - Standard-cell area (um²)
     - 14568
     -

The cell count contains 402 tap cells, 201 flip-flops, 20 clock buffers, 16 clock
inverters and 127 buffers from timing repair. The 2934 fill cells are not counted. The
core is 31474 um², filled to 46%.

The run took 4.2 minutes of wall time with two threads, while the model bench and one
other simulation shared the machine.
