.. ============================================================================
.. registers.rst    Control logic register map
.. ============================================================================

Control logic registers
=======================

1. Register port
----------------

The control logic (``logic/cuplin_ctrl.sv``) runs on the reference clock and is
reached through a synchronous register port. A write takes effect on the rising
reference edge on which ``reg_we`` is high. Read data is registered, so
``reg_rdata`` shows the register at ``reg_addr`` one reference cycle after the
address is applied. Every register returns to its reset value while ``rst_n`` is
low. Addresses not listed read as zero and ignore writes.

The map is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 12 48

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x0
     - ``CONTROL``
     - read, write
     - 0x03
     - Run, window monitor, restart and recalibration
   * - 0x1
     - ``DIVIDE``
     - read, write
     - 20
     - Divide ratio N, 16 to 20
   * - 0x2
     - ``BAND``
     - read, write
     - 0x08
     - Band override on write, band in use on read
   * - 0x3
     - ``STATUS``
     - read
     - 0x00
     - Lock, calibration and comparator flags
   * - 0x4
     - ``COUNT``
     - read
     - 0x00
     - Last divided-clock count, bits 7 to 0
   * - 0x5
     - ``COUNT_TOP``
     - read
     - 0x00
     - Last count, bits 9 and 8, and its time-out flag
   * - 0x6
     - ``TOLERANCE``
     - read, write
     - 6
     - Largest accepted distance of the best band from the target count
   * - 0x7
     - ``CAL_STATUS``
     - read
     - 0x00
     - Ratios without a band and the ratio of the last failed search
   * - 0x8 to 0xC
     - ``TABLE16`` to ``TABLE20``
     - read
     - 8
     - Stored band for N = 16 to 20

2. Fields
---------

2.1 CONTROL
   The fields are listed below. Restart and recalibration are pulses and read
   as zero.

   .. list-table::
      :header-rows: 1
      :widths: 10 16 74

      * - Bit
        - Name
        - Function
      * - 0
        - ``run``
        - 1 runs the sequencer. 0 turns the bias and pump off (``en`` low) and
          holds the sequencer idle. The oscillator keeps running, because
          ``preset`` then holds V_ctrl near the supply. Setting it again starts a
          full start-up.
      * - 1
        - ``monitor``
        - 1 enables the V_C window monitor while the loop is closed, in lock and
          while acquiring it.
      * - 2
        - ``restart``
        - Writing 1 starts a full start-up: bias wait, preset and a search at every
          divide ratio.
      * - 3
        - ``recal``
        - Writing 1 reruns the search for the current ratio alone. The table is
          then updated as after a search by the window monitor (section 2.8). It
          is ignored during the bias wait and while a search runs.

2.2 DIVIDE
   Bits 4 to 0 hold N, and ``nsel`` is N − 16. A write outside 16 to 20 is
   ignored. A change while the loop is closed loads the stored band of the new
   ratio without a search and restarts lock detection. A change to a ratio
   without a band opens the loop and holds it at preset until a ratio with a band
   is written. A change during a search takes effect when the loop is closed.

2.3 BAND
   A write sets the override. Bit 7 enables it and bits 3 to 0 give its band.
   While it is enabled, that band drives ``band`` outside a search, and start-up
   and recalibration close the loop without searching. A read returns the
   override enable in bit 7 and the band in use in bits 3 to 0.

2.4 STATUS
   The flags are listed below. ``vc_lo`` and ``vc_hi`` are the comparator
   outputs, registered once.

   .. list-table::
      :header-rows: 1
      :widths: 10 16 74

      * - Bit
        - Name
        - Meaning
      * - 0
        - ``locked``
        - Lock detected, same as the ``locked`` output
      * - 1
        - ``lost``
        - Lock lost and not yet regained, or set with ``failed``
      * - 2
        - ``cal_fail``
        - A search since the last start-up ended with its best band more than
          ``TOLERANCE`` counts from the target, or the divided clock gave no count.
          It is cleared by a restart alone.
      * - 3
        - ``searching``
        - A band search is running
      * - 4
        - ``vc_lo``
        - Integrator output below the low window threshold
      * - 5
        - ``vc_hi``
        - Integrator output above the high window threshold
      * - 6
        - ``failed``
        - No lock within the lock wait while V_C stayed inside the window, or
          with the window monitor off. The sequencer has stopped with the loop
          held at preset until a restart or a recalibration, or until ``run`` is
          cleared.

2.5 COUNT and COUNT_TOP
   ``COUNT`` and bits 1 to 0 of ``COUNT_TOP`` hold the last count of
   divided-clock edges in a 64-cycle window. Bit 7 of ``COUNT_TOP`` is set when
   that count timed out and was taken as zero.

2.6 TOLERANCE
   The search fails when the best band's count differs from 64 by more than this
   value. The reset value of 6 counts is about 9% of frequency, a little over one
   band step.

2.7 CAL_STATUS
   The fields are listed below. Both are cleared by a restart.

   .. list-table::
      :header-rows: 1
      :widths: 10 16 74

      * - Bit
        - Name
        - Meaning
      * - 4 to 0
        - ``unavailable``
        - Bit k is set when the start-up search for N = 16 + k failed, so that
          ratio has no band
      * - 7 to 5
        - ``fail_ratio``
        - N − 16 of the last search that failed, valid while ``cal_fail`` is set

2.8 TABLE16 to TABLE20
   Bits 3 to 0 hold the band stored for each ratio. The start-up search writes
   every entry. A later search at one ratio, by the window monitor or by
   ``recal``, writes its own entry and moves every other entry that has a band by
   the same number of bands, clamped to 0 and 15, because drift moves the whole
   ring. For example, entries 8, 7, 6, 6 and 5 become 5, 4, 3, 3 and 2 when a
   search at N = 18 finds band 3. A search that gives a band to a ratio that had
   none moves no other entry. A failed start-up search leaves its entry
   unchanged and marks the ratio unavailable. A failed later search leaves the
   whole table unchanged, and the loop closes again on the last good band.

3. Sequence and timing
----------------------

After reset the sequencer enables the bias, presets V_C and V_ctrl to V_ref with
the pump off, searches a band for every ratio from 16 to 20, closes the loop at
the ratio in ``DIVIDE`` and waits for lock. Each search is binary over the four
band bits, where a higher code gives a lower frequency. It counts divided-clock
edges over 64 reference cycles at each trial band and then compares the final
code with its untried neighbour, keeping the closer. A loss of lock waits for
relock on the same band. V_C held outside its window while the loop is closed
reruns the search at the current ratio.

While ``en`` is low the reference ladder's foot is off, so V_ref and the preset
filter start near the supply and settle through the ladder once ``en`` rises. The
bias wait is set by that settling, not by the bias current. V_ref comes within
0.25 mV of its settled value 31.8, 41.9 and 23.2 us after ``en`` rises at tt, ss
and ff (the model bench's preset deck on the schematic top), and the first count
opens 2113 cycles (42.3 us) after ``en`` rises. A cold start at N = 16 locks
about 4440 reference cycles (89 us) after reset at tt (model, parameters from the
extracted oscillator and schematic blocks). Both come from the model bench on
commit 6e191f0. The same wait follows ``run`` set again and a restart.

A search that fails sets ``cal_fail`` and does not stop the sequence. At
start-up the remaining ratios are still searched, and the loop is closed at the
selected ratio if that ratio has a band. Otherwise the loop is held at preset, and
it is closed as soon as a ratio with a band is written to ``DIVIDE`` or the band
override is enabled. A restart during a search drops that search.

The counts of reference cycles that set the sequence are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Step
     - Cycles
     - Note
   * - Bias wait
     - 2048
     - V_ref within 0.25 mV of its settled value at the first count
   * - Preset before the first search
     - 32
     -
   * - Divide ratio settling before a search
     - 16
     - The divider takes a ratio at its next cycle boundary
   * - Band settling before each count
     - 16
     -
   * - Counting window
     - 64
     - Target count 64 (divided clock at the reference)
   * - Wait for the counter's done after the window
     - 32
     - On time-out the count is zero and the divided-clock side is cleared
   * - Clearing of the divided-clock side
     - 4
     -
   * - Lock: cycles without a phase-error flag
     - 64
     -
   * - Loss of lock: flags in the last 8 cycles
     - 4
     -
   * - Window monitor: comparator held
     - 256
     -
   * - Lock wait after closing the loop
     - 8192
     - Then ``lost`` and ``failed`` are set. With the window monitor on, V_C
       held outside the window returns the loop to preset first, which restarts
       this wait.

The divided clock reaches only the frequency counter. The counting window crosses
into the divided-clock domain as a level through two flip-flops, and a done toggle
returns through two reference flip-flops. The count is read after the done toggle,
when it can no longer change.

4. Pins to the analog top
-------------------------

The logic connects to the analog top level (``cuplin``) as listed below. The
reference is the logic's clock. The comparator outputs and the phase-error flag
are registered once on the rising reference edge, and the divided clock clocks the
frequency counter's own side.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 54

   * - Logic port
     - Analog pin
     - Direction
     - Timing
   * - ``clk``
     - ``ref``
     - input
     - 50 MHz reference, rising edge active
   * - ``fb``
     - ``fb_out``
     - input
     - Divided clock, buffered at the analog top from the PFD's own input
   * - ``perr``
     - ``perr``
     - input
     - Phase-error flag, high when the UP and DN pulses differ by more than the first
       width delay (2.5 ns). It changes as phi2 rises, 1.26 to 1.37 ns after the
       reference's falling edge at tt (ten-cycle runs of the loop bench on commit b86ede0,
       schematic), and is sampled on the next rising edge. The
       sample answers the pulse that ended at the previous rising edge (early divided
       clock) or began one edge before that (late divided clock)
   * - ``vc_lo``, ``vc_hi``
     - ``vc_lo``, ``vc_hi``
     - input
     - Window comparator outputs
   * - ``en``, ``cpen``, ``preset``
     - ``en``, ``cpen``, ``preset``
     - output
     - Bias enable, pump enable and filter preset
   * - ``nsel[2:0]``
     - ``nsel2`` to ``nsel0``
     - output
     - Divide ratio less 16, taken by the divider at its next cycle boundary
   * - ``band[3:0]``
     - ``band3`` to ``band0``
     - output
     - Oscillator band
