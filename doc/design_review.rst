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
     - ``benches/core/pd.sp`` in ``make study``: the core draws 0.7, 2.7 and
       0.1 nA with PD asserted at VCON_MAX at tt, ss 85 °C and ff -40 °C. The
       M3 gate buffer is off and its line pulled to VSS, and every mirror and
       Io source is cut (see
       *Half-circuit study*, Power-down). The supply_current_off row of
       ``gm_cell`` is not built yet.
   * - 2
     - Slow wake-up from Y at VDD
     - Gm = 10 µA/V, PD released with ideal bias present at once. The output
       current takes 3.6 to 18 µs to settle within 1 %, because Y slews
       about 1 V on I1 - Io of about 1 µA into picofarads of mirror gates.
       The slowest corner is ff -40 °C.
     - A (wakeup)
     - The first wake-up design held Y near its operating voltage while
       asleep and stated 100 µs as the longest sleep for which its wake-up
       held. That is no longer how the design works. The second design
       relies on no held charge and pulls Y to VDD while asleep, a static
       state, so no longest sleep is stated (see finding 15 and C2).
     - ``benches/core/wakeup.sp`` with ``cuecell.analysis.wake`` in ``make study``,
       at every corner and Gm target, from the PD = 1 operating point and
       after 100 µs asleep. The wake-up row is still unmet and stays open
       under finding 12 (see *Half-circuit study*, Wake-up).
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
     - ``benches/core/loop.sp`` (double injection, ``cuecell.analysis.loop``),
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
     - ``cuecell.analysis.sizing`` computes the full offset table at each target. The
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
     - ``test_mirror_drawn_abbcc_fails`` and ``test_m3_pair_drawn_aabb_fails``
       in ``tests/test_geometry.py`` draw both with one gate net (cases in
       ``tests/cases/geometry/``). The check tells the members apart by their
       drains and fails both, at 3.5 and 2 unit pitches, while the same
       units drawn ABBA pass. Closed.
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
     - The first testbench drove the joined inputs and outputs from a bench
       voltage source through large bench resistors. The second design holds
       its own outputs at VCM while asleep (finding 14), and the testbench
       applies the 40 mV differential signal at the inputs from bench
       sources, with the outputs joined by a 0 V source. Every node then
       stays within the rails while the cell sleeps.
     - ``cuecell.analysis.wake`` fails a wake-up run in which any node leaves the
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

Second review: wake-up and common mode
--------------------------------------

The first wake-up design of the core left the wake-up row unmet. A second
reading of the design raised four cases (C1 to C4 below), and the design was
revised for the state of a sleeping cell inside a filter, the drive of the VCON
pin and the spread of the common mode over mismatch. The second review then
worked its failing cases from the revised design and the figures of the
half-circuit study, without simulation. Two scratch experiments on the study's
benches, a split M2 and a current sink at X, were not kept. They showed that a
testbench with the cell connected as a resistor into 1 pF measures the ringing
of that connection along with Gm, and that the power-down switch between M2
and X kicked X at wake. The findings continue the numbering of the first
review, and the second wake-up design of the core answers them.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 10 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Wake-up budget does not close at the measured loop speed
     - Gm = 10 µA/V, ff -40 °C. From a full disturbance the loop needs 4.6
       time constants, 2.8 µs at the measured 260 kHz and still 1.6 µs at
       450 kHz. With 0.4 µs for the bias start no reserve is left.
     - A (wakeup, offset)
     - The loop step is budgeted as τ ln(ΔV_X0 / 0.01 V_X) from a stated
       starting disturbance. M2's drain now sits on X and its power-down
       switch is gone, so no node beside X is charged to a rail while asleep
       and the kick of X to about 0.2 V at wake is removed. The loop is no
       faster at the bottom of the range. A follower between the loop node
       and the mirror gates was tried and not kept (attempts 5 to 7 in
       *Half-circuit study*, Wake-up).
     - The settling times of V_X, the Io line, the M3 gate line, the
       cascode lines and the output common mode, printed by ``cuecell.analysis.wake``
       beside t_wake (see *Half-circuit figures*). Open, see below.
   * - 13
     - Charge exchanged with VCON at every wake
     - tt, Gm = 10 µA/V, M3's gate line left on VCON. Part of the change in
       M3's weak-inversion channel charge between sleep and wake passes
       through the gate, 0.1 to 0.5 pC for both sides. VCON moves by 1 to
       5 mV on 100 pF, and Gm is 2.5 to 14 % off for 9 to 26 µs.
     - A (wakeup)
     - The M3 gate line G3 is driven by a unity-gain OTA buffer inside the
       cell (pfet_01v8_lvt input pair MBA/MBB, nMOS mirror load MBLA/MBLB,
       tail MBT from the G5 line with switch MBS), which is off while asleep
       in the second design and runs on a keep-alive tail in the third
       (finding 17).
       The VCON pin sees only the gate of MBA (two 8 × 1 µm units). The
       buffer's offset is common to both sides, and the VCON search for the
       Gm target absorbs it.
     - The wakeup testbench drives VCON through 100 kΩ with 100 pF at the
       pin, and ``cuecell.analysis.wake`` prints the charge drawn from the pin over
       the wake as q_vcon (see *Half-circuit figures*).
   * - 14
     - Inputs and outputs of a sleeping cell float
     - Cell A drives cell B after a long sleep. B's inputs start at VSS, its
       M1 stays off for about 0.18 µs while M2 pushes X up, and B reaches
       1 % of Gm near 2.5 µs. A testbench with the inputs at VCM passes the
       same cell.
     - A (wakeup)
     - OUTP and OUTN are held at VCM while asleep, each by a transmission
       gate to the VCM pin (MHPA/MHNA, MHPB/MHNB), so the VCM pin must stay
       driven during sleep. In a filter the inputs of a cell are the outputs
       of other cells, and they sit at VCM too when the whole filter sleeps.
     - The wakeup testbench in its short-circuit form, with the inputs from
       bench sources. ``cuecell.analysis.wake`` fails a run in which either output is
       more than 10 mV from VCM while asleep.
   * - 15
     - Bias lines without a sleeping state
     - tt. The Io gate line carries about 400 µm² of M5 gate (2.2 pF). If it
       rises by its overdrive of 0.34 V while asleep, it needs at least
       1.2 µs to return within 0.9 %, against 0.4 µs in the budget.
     - A (wakeup)
     - Every line has a static sleeping state. In the second wake-up design
       (replaced by the third, see finding 19) Y is pulled to VDD (MYUA,
       MYUB), which cuts M2, M4 and M9 at their gates, and X falls to VSS
       through M1. G5 and the IBIAS node are pulled to VSS, and the Io
       sources are cut in their drains (MS5A, MS5B, MS5R) so that their
       sources stay on VDD and G5 takes no kick at wake. G3 is pulled to
       VSS, VCPI to VDD and VCNI to VSS. M10 stays diode-connected, so NA
       and NB rest where its subthreshold current balances the leakage into
       them. G5 is driven from IBIAS by the nfet follower MF5 with sink
       MF5S, and MCR on IBIAS compensates that local loop. G5 then settles
       faster than on the plain diode (C/gm about 0.27 µs).
     - The settling time of the Io line (t_settle_io) and of every other
       bias line, printed by ``cuecell.analysis.wake`` (see *Half-circuit figures*).
       Nothing is boosted at wake, so the limit of 0.7 % of Io on a boost's
       release step is met by construction.
   * - 16
     - Sense devices alone cannot close cm_error_spread
     - tt, Gm = 50 µA/V. The output-current term (45 nA on 10 µA/V, 4.5 mV
       sigma) does not depend on the sense devices, so 3 sigma is at least
       13.5 mV whatever their size.
     - A (cm_error_spread)
     - The CMFB transconductance is budgeted together with the sense
       device sizes, at least about 17 µA/V with 40 µm² sense devices at
       Gm = 50 µA/V. The CMFB comes with the whole-cell schematic and is not
       built yet.
     - ``gm_cell:spec:cm_error_spread`` in ``signoff/pending``. The locked
       limits hold the row (mean minus and plus 3 sigma of 40 mismatch
       samples within ±10 mV at each target).

With the second wake-up design the wake-up row was met at 30 and 50 µA/V and
missed by 1.7 to 3.0 µs at 10 µA/V (see *Half-circuit study*, Wake-up). At
the bottom of the range the loop's unity gain is 256 to 293 kHz, so a full
disturbance of X takes 2.5 to 2.9 µs to settle to 1 % of Gm. Before that,
the M3 gate buffer had to fill the 1600 µm² of M3 gate, and until G3 reached
VCON, Io lifted Y towards VDD, from where only about 1 µA brought it back. The
follower of attempt 6 raised the loop's unity gain at the bottom to about
480 kHz but left the top of the range with negative phase margin.
Compensated for 45° at the top (attempt 7), it brought the bottom down to
about 175 kHz.

Cases from the second reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 35 45 15

   * - No.
     - Case
     - Outcome
     - Status
   * - C1
     - The wakeup testbench held the sleeping outputs at VCM through bench
       resistors, which nothing does in the filter. There the outputs and
       inputs float and leak towards a rail, M1 stays off until the CMFB
       lifts its gate, and the budget had no term for it.
     - The cell now holds its own outputs at VCM while asleep, and with
       them the inputs of the cells they drive. The testbench checks the
       hold (finding 14).
     - Fixed
   * - C2
     - The design chose the longest sleep for which its wake-up held. Y
       floated, and over a 1 s sleep 1 pA on 2 pF moves it by 0.5 V.
     - No node relies on held charge and every sleeping state is static
       (finding 15). The testbench starts from the PD = 1 operating point,
       which stands for a sleep of any length, as well as after 100 µs
       asleep.
     - Fixed
   * - C3
     - Pulling M3's gate line from VCON draws about 0.7 pC a wake, and the
       pin was ideal in the testbench.
     - The in-cell buffer drives the line, and the testbench gives the pin
       its impedance and prints q_vcon (finding 13).
     - Fixed
   * - C4
     - The common-mode error is checked only without mismatch and has no
       mismatch budget.
     - The cm_error_spread row is in the locked limits, and the CMFB budget
       is finding 16.
     - Not built yet

Third review
------------

The second wake-up design met the row at 30 and 50 µA/V and missed it at
10 µA/V, which the half-circuit study put down to the regulation loop.
Experiments at the third review held chosen lines of the sleeping core at
their operating voltages with ideal switches and showed otherwise: with Y,
the M3 gate line G3 and the Io line held, the core woke in 1.2 to 1.5 µs, and
without any one of them in 3.5 to 3.8 µs. The specification's Power-down and
wake-up section (Lines that set the wake-up) now asks for static holds of
those lines fed by a keep-alive reference inside the cell, and the review
worked three cases through that design. The findings continue the
numbering of the second review, and the third wake-up design of the core
(attempts 11 to 17 in *Half-circuit study*, Wake-up) answers them.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 10 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - G3 held on VCON trades M3's channel charge with the pin at every
       sleep entry
     - tt, 10 µA/V. With M1's source cut, 65 to 95 fC passes through the
       gates of M3, and with M3's drain cut 0.22 to 0.33 pC. That is 6 to 30
       times the 10 fC of the pin table, and it decays with the pin's 10 µs
       time constant, which neither a start from the PD = 1 operating point
       nor one after 100 µs asleep can see.
     - A (wakeup), B (testbench)
     - G3 stays driven by the M3 gate buffer, which runs on an 8 nA
       keep-alive tail (MBKP) while its main tail is off, and G3 is never
       joined to VCON. M3 is cut at its drain by a transmission gate, so X
       stays near VSS. The channel charge of M3 goes to the buffer, not to
       the pin. The testbench has a third start after 3 µs asleep and
       integrates the pin current over sleep entry, sleep and wake.
     - The short start and q_vcon of ``benches/core/wakeup.sp`` at every
       corner and target (see *Half-circuit figures*), and the tests of
       q_vcon and of the short start in ``tests/test_wake.py``. The core
       draws 1.2 to 1.9 fC a wake.
   * - 18
     - The held-set figures assumed the bias current arrives with the PD edge
     - In ``gm_cell`` the bias core starts from zero within its 0.4 µs. When
       the Io switches close, the reference pushes Io into IBIAS with little
       to sink it, and the Io line follows the bias core's ramp, not the
       hold. At half current V_X's target moves by 19 mV at ff -40 °C.
     - A (wakeup)
     - The testbench ramps its bias stand-in from zero over 0.4 µs. The Io
       reference stays closed while asleep on keep-alive sinks (MKI, MKF) and
       follows the ramp from the PD fall, while M5A and M5B run into dumps
       (MD5A, MD5B) and the holds stay in place until REL. REL comes from a
       timer that a copy of the reference current charges, so it follows the
       bias core.
     - The ramped stand-in, t_release and io_handover of
       ``benches/core/wakeup.sp`` at every corner and target, with the tests
       of both figures in ``tests/test_wake.py``. Still open: REL comes
       before the Io line is within 0.7 % at every point (see *Half-circuit
       study*, Wake-up).
   * - 19
     - Source switches in M2, M4 and M9 would repeat the kick that moved the
       Io switches to the drains
     - ff -40 °C, 10 µA/V. M2's cut source sags by about 0.3 V while asleep,
       returns to VDD at the edge and lifts Y by about 0.09 V, or 0.25 V
       with M4 and M9 sagging too.
     - A (wakeup)
     - No mirror node is cut. Y is held on the replica MYR at a low current
       density, which leaves M2, M4 and M9 at about 1.3 nA each while
       asleep, with their sources on VDD.
     - y_kick and t_settle_y of ``benches/core/wakeup.sp`` at every corner
       and target, with their tests and the hand check of y_kick in
       ``tests/test_wake.py``. The step on Y at the PD edge is -11 to
       +3 mV.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 10 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Rows missed at crossings
     - Gm and sleeping-current runs of the core, primitive cells extracted,
       at crossings the study never ran. The failing cases are listed under
       ``cuecell:crossing_study``.
     - A (gm_low, supply_current_off)
     - None yet
     - The crossing study, not run yet

Not yet run
-----------

* The full cell with cascodes, CMFB and bias core.
* Any extracted netlist of the full cell.
* The start-up of the bias core.
* The CMFB phase margin.
* A full CI timing.
