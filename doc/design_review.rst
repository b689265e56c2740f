Design review
=============

The design of ``gm_cell`` was checked against its specification before the
half-circuit study. The failing cases below come from ngspice half-circuit
runs on the kit models with the first-cut sizes of the architecture. Findings 5, 8
and 9 follow from the geometry check, the sign-off flow and the layout cell
sizes, and finding 10 from measured run times.

A finding stays open until the test or run that covers it exists and passes.
A fix changes the circuit, a testbench or a fault entry, and never a limit of
the specification. Where the cover is not built yet, the item stays open in
``signoff/pending``, under ``gm_cell:*`` for the rows, benches and faults of
the cell and under ``cuecell:*`` for sizing, the half-circuit study and the
geometry check.

Severity A blocks a binding row, B blocks sign-off or CI, and C degrades a
stretch row or a view.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 10 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down path through Y, M3 and M1
     - PD = 1 with the inputs at VCM = 1.0 V and VCON left at its setting.
       The path from VDD through Y, M3 and M1 carries 0.25 to 4.2 µA per
       side over the control range at tt, ss 85 °C and ff -40 °C, against
       0.1 µA for both sides.
     - A (supply_current_off)
     - PD disconnects the M3 gate line from VCON and pulls it to VSS, or
       opens the drain of M3. Every branch is listed with its state under PD.
     - ``benches/core/pd.sp`` in ``make study``: the core draws 0.4, 1.8 and
       0.1 nA with PD asserted at VCON_MAX at tt, ss 85 °C and ff -40 °C, with
       the M3 gate line pulled to VSS and every mirror and Io source cut (see
       *Half-circuit study*, Power-down). The supply_current_off row of
       ``gm_cell`` is not built yet.
   * - 2
     - Slow wake-up from Y at VDD
     - Gm = 10 µA/V, PD released with ideal bias present at once. The output
       current takes 3.6 to 18 µs to settle within 1 %, because Y slews
       about 1 V on I1 - Io of about 1 µA into picofarads of mirror gates.
       The slowest corner is ff -40 °C.
     - A (wakeup)
     - Y is not discharged to a rail while asleep. The current is cut at the
       mirror sources with one switch per unit, or Y is precharged at wake.
       The wake budget carries C_Y ΔV_Y / (I1 - Io), and the design states
       the longest sleep for which its wake-up figure holds.
     - ``benches/core/wakeup.sp`` with ``cuecell.wake`` in ``make study``,
       at every corner and Gm target after the stated longest sleep of 100 µs.
       Y is held asleep, and the C_Y ΔV_Y / (I1 - Io) term is 0.10 µs at tt and
       10 µA/V. The wake-up itself is 1.29 to 4.79 µs and fails the 2 µs row at
       six of nine points, because the regulation loop settles slowly at the
       bottom of the range. Four attempts are recorded and the row stays open.
   * - 3
     - Uncompensated regulation loop
     - tt, Gm = 10 µA/V. With 100 µm² mirror units the Gm bandwidth is 140
       to 200 kHz (-50° at 200 kHz), and the cell connected as a resistor
       into 1 pF has 6° of phase margin and rings for 30 µs. With 4 µm²
       units Gm peaks by 2.5 times or the half circuit oscillates.
     - A (wakeup, and thd rests on it), C (excess_phase)
     - The loop is designed and compensated explicitly. Phase margin, Gm
       bandwidth and step response are shown for each Gm target at each
       signed-off corner.
     - ``benches/core/loop.sp`` (double injection, ``cuecell.loop``),
       ``gm_ac.sp``, ``step.sp`` and ``step_resistor.sp`` in ``make study``:
       phase margin 57 to 86°, Gm bandwidth 0.30 to 2.6 MHz, Gm peaking at most
       0.29 dB, and 70 to 102 % overshoot as a resistor into 1 pF. The
       ``gm_bandwidth`` figure of the phase bench of ``gm_cell`` is not built
       yet.
   * - 4
     - Offset budget does not close
     - tt, Gm = 10 µA/V, V_X about 33 mV. The gain from a V_X error to the
       input measures 9 to 10 rather than the estimated 7. With the Io path
       and the nMOS and pMOS mirrors at first-cut sizes the terms add to 5.5
       to 6.5 mV against the 5 mV limit.
     - A (offset)
     - ``cuecell.sizing`` computes the full offset table at each target. The
       design aims at 4 mV of true sigma with M3 at 200 µm² or more, and
       offset, loop and wake-up are resolved together before any block
       layout.
     - ``test_offset_against_mismatch_runs`` in ``tests/test_sizing.py``
       compares the sizing prediction with 40 mismatch runs of the core at
       tt and Gm = 10 µA/V, within 25 % (4.74 mV predicted, 4.56 mV
       simulated). ``make study`` records the sigma at every target (4.56,
       2.65 and 2.03 mV with M3 at 800 µm², k = 1 and Io = 1.4 µA, see
       *Half-circuit study*). The offset row of ``gm_cell`` is not built yet.
   * - 5
     - Geometry check merges devices that share a gate
     - The M3 pair drawn AABB, or a mirror drawn A B B C C, has every gate on
       one net. The check sees a single group and passes.
     - B (the check would pass a bad layout)
     - Each primitive declares its matched sets, and members are told apart
       by the terminal that differs (the drain for mirrors and for the M3
       pair).
     - Cases in ``tests/cases/`` with a mirror and an M3 pair whose centroids
       are offset, which must fail the geometry check. The declarations are
       built (the pair primitive writes them, and the ``match`` testbench
       reads them). The geometry check and its cases are not built yet.
   * - 6
     - wide_triode may not fail gm_low
     - With VCON_MIN at 0.477 to 0.50 V, gm_low is 3.6 to 4 µA/V at ss 85 °C
       and 0 at the other corners. Doubling the W of M1 raises it to 8.3 to
       8.4 µA/V, still under the 10 µA/V limit. An entry against gm_low is
       not caught and fails CI.
     - B
     - The entry targets ``spec:supply_current``, because with V_X fixed the
       doubled device doubles I1 (about 150 µA at ff -40 °C). An entry
       against ``spec:gm_low`` stays only if the final design catches the
       fault without a change made for that purpose.
     - ``test_wide_triode_device`` in ``tests/test_sizing.py``: with M1 at
       twice its W, sizing predicts 175.8 µA at VCON_MAX at ff -40 °C and a
       gm_low of 12.85 µA/V at ss 85 °C for the chosen design, so the fault
       would show on both rows. The wide_triode entry in
       ``signoff/gm_cell.toml`` is not built yet.
   * - 7
     - open_startup caught only by drift
     - Io = 0 stands in for a dead bias core at ss 85 °C. The Gm path still
       comes up (12.4 µA in M4 at 2 µs and 12.8 µA at 12 µs), and a wake-up
       time measured against the end of the same run sees an almost settled
       cell.
     - B
     - The wakeup bench takes the settled Gm and common mode from a PD = 0
       operating point of the same deck. The fault has second entries
       against ``spec:cm_error_high`` and ``spec:cm_error_low``, because the
       CMFB has no tail current while the core is dead.
     - The open_startup entries in ``signoff/gm_cell.toml``, run against the
       wakeup bench. Not built yet.
   * - 8
     - CMFB phase margin needs an inner net
     - signoff simulates the extracted netlist and drops the deck's own copy
       of the cell. The CMFB correction net then has no pin at which the
       loop could be broken.
     - B (a void run voids gm_rout)
     - Stability is measured from outside the cell with the loop closed,
       from the response to a common-mode current step injected at both
       outputs.
     - ``cmfb_phase_margin`` from the gain bench at every signed-off corner,
       with 1 pF per output and unloaded. Not built yet.
   * - 9
     - Area cannot meet 30 by 30 µm
     - The W3p40L3p40 pnp cell is 6.7 µm, and the 3 × 3 array with its
       dummies is 33.5 µm wide. The matched gate area is at least 1,220 µm²
       against a box of 900 µm².
     - C (width, height)
     - The pnp array uses the W0p68L0p68 device, 19.9 µm wide with its
       dummies. No fix meets the area rows, because the offset row needs the
       gate area, and they are expected to stay unmet.
     - The stretch rows width and height of ``gm_cell``. Not built yet.
   * - 10
     - CI time under-budgeted
     - Loading the kit models took 6.3 to 7.2 s per ngspice run on a loaded
       host rather than 1.5 s. About 165 runs then cost about 18 minutes on
       one core.
     - B (CI limit of 60 minutes)
     - Benches are short forms and runs use every core. Each landing that
       adds benches measures the CI time on this machine and keeps the
       estimate for 2 cores under 60 minutes.
     - CI wall time on this machine, recorded with each landing. The first
       landing, with the two primitive cells and no ``gm_cell`` bench, took
       39 s on 8 cores from a clean clone.
   * - 11
     - Wake-up bench overloads the sleeping cell
     - An ideal differential test current into outputs that have no
       conductance during PD drives them to the junction clamps, about
       VDD + 0.5 V and -0.5 V.
     - B (the sleeping state would be an overload, not a state of use)
     - The test signal comes from a bench voltage source through large bench
       resistors (about 40 mV differential), and every node stays within the
       rails while the cell sleeps.
     - ``cuecell.wake`` fails a wake-up run in which any node leaves the
       rails by more than 0.1 V while asleep (cases in ``tests/test_wake.py``).
       The core's wake-up runs pass it. Attempt 3 on wake-up was caught by it,
       when X fell to -0.27 V.

Found sound
-----------

* The sign of the regulation loop.
* The output current k (I1 - Io), which gives Gm = 2 k β1 V_X.
* The integrator and 2/Gm resistor conventions.
* The CMFB headroom with nfet followers into a pfet pair.
* The supply current at the top of the control range, about 75 µA at
  ff -40 °C for the core with the planned overhead.
* THD at Gm = 10 µA/V with the regulation loop in place, -56 to -57 dB at tt
  and ss 85 °C.
* Mismatch scaling with ``m`` units.

Not yet run
-----------

* The full cell with cascodes, CMFB and bias core.
* Any extracted netlist of the full cell.
* The start-up of the bias core.
* The CMFB phase margin.
* A full CI timing.
