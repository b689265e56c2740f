Half-circuit study
==================

The core of ``gm_cell`` (``design/gm_cell/gm_core.sch``) holds both halves of the
active-cascode triode transconductor, the output mirrors with their cascodes and
the Io sources. Bias currents and cascode gate voltages come from testbench
sources. This page gives the design of the core at the three signed-off
corners: its sizes and static figures, its power-down, its regulation loop and
its wake-up.

Each side has a triode device M1 with its gate on the input, a regulation device
M3 with its gate on VCON and its source on X, an Io source M5 that pulls Y up,
and M2, which supplies M1 from VDD with its gate on Y. M4 (cascoded by M6)
copies M2 into its own output. M9 (cascoded by M7) feeds the nMOS mirror
M10 and M11, whose output (cascoded by M12) sinks from the other output.

Sizes and operating values
--------------------------

Every size is written in the schematics, and ``design/gm_cell/params.spice``
holds the operating values.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - Unit W / L (µm)
     - Units
     - Gate area (µm²)
     - Function
   * - M1A, M1B (``gm_input_pair``)
     - nfet_01v8
     - 2.8 / 8.4
     - 2
     - 47
     - triode input
   * - M3A, M3B (``gm_regulator_pair``)
     - nfet_01v8
     - 12.5 / 8
     - 8
     - 800
     - regulation of X, weak inversion
   * - M2A, M2B
     - pfet_01v8_lvt
     - 8.5 / 10
     - 2
     - 170
     - supply of M1, gate on Y
   * - M4A, M4B, M9A, M9B
     - pfet_01v8_lvt
     - 8.5 / 10
     - 2
     - 170
     - output mirrors, k = 1
   * - M6A, M6B, M7A, M7B
     - pfet_01v8_lvt
     - 4 / 1
     - 2
     - 8
     - pMOS cascodes, gate on VCPI (VCP while awake)
   * - M10A, M10B, M11A, M11B
     - nfet_01v8
     - 4 / 10
     - 2
     - 80
     - inverting mirror
   * - M12A, M12B
     - nfet_01v8
     - 4 / 1
     - 2
     - 8
     - nMOS cascode, gate on VCNI (VCN while awake)
   * - M5A, M5B, M5R
     - pfet_01v8
     - 3.3 / 20
     - 2
     - 132
     - Io sources and their reference
   * - MS5A, MS5B, MS5R
     - pfet_01v8
     - 2 / 0.5
     - 1
     -
     - Io switches (MS5R always on)
   * - MD2A, MD2B
     - nfet_01v8
     - 2 / 0.5
     - 2
     -
     - power-down switch in the drain of M2
   * - MD10A, MD10B
     - nfet_01v8
     - 2 / 0.5
     - 2
     -
     - power-down switch in the diode connection of M10
   * - MSGP, MSGN
     - nfet_01v8
     - 2 / 0.15, 1 / 0.15
     - 1
     -
     - M3 gate line from VCON, pulled low in power-down
   * - MCPP, MCPU
     - nfet_01v8, pfet_01v8
     - 1 / 0.15
     - 1
     -
     - cascode gate line VCPI from VCP, pulled to VDD in power-down
   * - MCNP, MCND
     - pfet_01v8, nfet_01v8
     - 1 / 0.15
     - 1
     -
     - cascode gate line VCNI from VCN, pulled to VSS in power-down
   * - MINVP, MINVN
     - pfet_01v8, nfet_01v8
     - 1 / 0.15, 0.5 / 0.15
     - 1
     -
     - PD inverter

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - VCM
     - 1.0 V
   * - Io (IBIAS, M5 : M5R = 1 : 1)
     - 1.4 µA
   * - VCON_MIN, VCON_MAX
     - 0.50 V, 0.755 V
   * - VCP, VCN
     - 0.56 V, 1.35 V

Design
------

Offset sets most of the sizes, and it is worst at Gm = 10 µA/V. There V_X is
small (25 to 50 mV), and any error of V_X reaches the input multiplied by
gds1 / gm1 = (V_ov1 - V_X) / V_X, about 10. That ratio is fixed by the Gm range
and the corner spread of β1, because V_X at the top of the range is bounded by
the triode margin at ss 85 °C. Two error sources act through V_X:

* The threshold of M3, so M3 has 800 µm² a side.
* Io. M3 runs in weak inversion, so a relative error ε of Io moves V_X by about
  n U_T ε. Io must match to a few tenths of a percent.

The relative current mismatch of a device in strong inversion falls as
1 / (L √I) and hardly depends on W. The kit's models stop at L = 20 µm, so the
Io sources use 20 µm units. Io is raised as far as the rule Io < I1 at
Gm = 10 µA/V allows at every corner. The mirror ratio k = 1 doubles I1 at a
given Gm against k = 2, which makes room for Io = 1.4 µA. It also halves every
mirror error referred to the input, at the price of about 20 % more supply
current (80.6 µA at VCON_MAX at ff -40 °C, against 100 µA).

The pMOS mirror units have their W set by headroom. M4 and its cascode share
the 0.8 V between VDD and VCM, so the mirror overdrive at the top of the range
(about 10 µA a side at ff -40 °C) must stay near 0.4 V, which sets W/L. With W/L
fixed, the gate capacitance on Y grows as L², while the mirror mismatch falls
as 1 / L. L = 10 µm keeps C_Y near 2.8 pF a side. With L = 20 µm the offset
improves by 0.3 mV, but 11 pF on Y slows the regulation loop until Gm at
200 kHz is 63 % of its DC value and THD fails (attempt 2 below).

Low-threshold devices
~~~~~~~~~~~~~~~~~~~~~

pfet_01v8_lvt is used in two places, each because the standard device does not
fit:

* Mirrors M2, M4 and M9. At VCON_MAX at ff -40 °C a unit carries about 5 µA
  with an overdrive near 0.4 V. pfet_01v8 needs \|V_GS\| of 1.20 V at 1 µA at
  that corner, so Y would sit near 1.8 - 1.6 = 0.2 V, below X + 0.1 V = 0.27 V,
  and M3 would leave saturation. With pfet_01v8_lvt Y sits at 0.80 V.
* Cascodes M6 and M7. With pfet_01v8, node PA above M4 sits at VCP + \|V_GS6\|,
  and \|V_GS6\| was 1.26 V at tt in the first cut. M4 needs PA ≤ 1.35 V and M6
  needs PA ≥ 1.25 V at VCON_MAX. \|V_GS\| of pfet_01v8 rises by about 0.09 V from
  tt to ff -40 °C, which leaves VCP near 0 V there. With pfet_01v8_lvt,
  VCP = 0.56 V puts PA at 1.31 to 1.36 V.

At VCON_MAX the operating points of the schematic (``@m...[vds]`` and
``[vdsat]``) give these margins of \|V_DS\| over V_DSAT:

.. list-table::
   :header-rows: 1

   * - Corner
     - M4, M9
     - M6, M7
     - M11, M12
     - M5
     - M3
   * - tt
     - 78, 82 mV
     - 125, 262 mV
     - 277, 329 mV
     - 664 mV
     - 568 mV
   * - ss 85 °C
     - 84, 90 mV
     - 102, 251 mV
     - 264, 300 mV
     - 611 mV
     - 554 mV
   * - ff -40 °C
     - 67, 71 mV
     - 165, 290 mV
     - 291, 370 mV
     - 734 mV
     - 584 mV

M4 and M9 have the least room, which is why the mirror overdrive cannot grow.

Attempts
--------

Three designs were simulated with the full study. Each row gives the worst
corner for THD and the sample sigma of 40 mismatch runs at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Offset sigma at 10 / 30 / 50 µA/V (mV)
     - Worst THD at 10 / 30 / 50 µA/V (dB)
     - C_Y a side (pF)
     - Outcome
   * - 1
     - first cut: k = 2, Io = 0.3 µA, M1 1 / 6 µm, M3 400 µm², mirrors
       pfet_01v8_lvt 4 / 4 µm, Io sources 2 / 8 µm, pfet_01v8 cascodes
     - 14.75 / 7.98 / 5.84
     - -57.4 / -58.5 / -3.7
     - 0.9
     - offset fails. The loop oscillates near 1.4 MHz at ss 85 °C and
       Gm = 50 µA/V.
   * - 2
     - k = 2, Io = 0.6 µA, M1 1.4 / 8.4 µm, M3 800 µm², mirrors 10 / 20 µm,
       Io sources 3.3 / 20 µm, nMOS mirror 4 / 20 µm, lvt cascodes
     - 5.03 / 2.31 / 1.79
     - -52.6 / -44.3 / -25.4
     - 11.1
     - offset just over 5 mV at Gm = 10 µA/V. The loop is too slow, so THD
       fails at Gm = 50 µA/V.
   * - 3 (chosen)
     - the sizes above
     - 4.56 / 2.65 / 2.03
     - -43.1 / -64.7 / -57.3
     - 2.8
     - every binding row of this study is met

Figures of the chosen design
----------------------------

The run of ``make study`` on the chosen design, with its power-down devices,
gave the figures below. The
full tables, with the sizing prediction beside each simulated figure, are on
the generated page *Half-circuit figures*.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss 85 °C
     - ff -40 °C
   * - gm_low (µA/V)
     - ≤ 10
     - 0.00
     - 6.41
     - 0.00
   * - gm_high (µA/V)
     - ≥ 50
     - 64.0
     - 52.0
     - 85.0
   * - supply current at VCON_MAX (µA)
     - ≤ 100
     - 66.3
     - 57.2
     - 80.6
   * - THD at 10 / 30 / 50 µA/V (dB)
     - ≤ -40
     - -47.5 / -68.4 / -61.2
     - -49.6 / -73.9 / -57.1
     - -43.0 / -64.4 / -62.8
   * - offset sigma at 10 / 30 / 50 µA/V, 40 samples (mV)
     - ≤ 5
     - 4.56 / 2.65 / 2.03
     -
     -

The design aims at 4 mV of true sigma at Gm = 10 µA/V because 40 samples
estimate sigma to about ±11 %. The prediction is 4.74 mV and the sample gives
4.56 mV, so that aim is not reached. The THD stretch row (≤ -50 dB) is not met
at Gm = 10 µA/V at any corner, with -43.0 dB at ff -40 °C as the worst figure.
At Gm = 10 µA/V the fundamental of the output current at 200 kHz is 83 to 88 %
of its DC value, so the Gm bandwidth there is near 340 kHz and the loop no
longer holds V_X well. At 30 and 50 µA/V it is 97 % or more.

Sizing model
------------

``cuecell.sizing`` reads the sizes from the xschem netlists and the operating
values from the parameter file. Three ngspice runs (one a corner) measure:

* M1 with its gate on VCM and its drain swept, and again with the gate 1 mV
  higher, which gives I1, gm1 and gds1 as functions of V_X;
* M3 carrying Io with its drain 0.3 V above its source and its gate swept,
  which gives V_X(VCON), and again with Io 1 % higher for dV_X/dIo;
* diode-connected M2, M10 and M5, which give their transconductance as
  functions of current.

A fourth run at tt with mismatch on places 80 copies of one unit of each
matched device, biased alike, and takes the sigma of its threshold from the
spread of the currents. The offset table then adds each device's threshold
sigma times its gain to the input:

.. list-table::
   :header-rows: 1

   * - Device
     - Gain from its threshold to the input
   * - M1
     - 1
   * - M3
     - (dV_X/dVCON) gds1 / gm1
   * - M5 (Io)
     - gm5 (gds1 \|dV_X/dIo\| + 1) / gm1
   * - M2
     - gm2 / gm1
   * - M4, M9
     - gm2 / (2 gm1)
   * - M10, M11
     - gm10 / (2 k gm1)

The total is the root sum of squares of both sides. Gm is 2 k gm1 at the V_X
that VCON gives.

M1 follows I1 = β1 (V_ov1 V_X - n V_X² / 2) with a slope factor n of 1.21 to
1.27 for this long device, so it saturates at V_X = V_ov1 / n. Sizing takes
β1 from gm1 / V_X and n from the slope of gds1, and the triode margin it
reports is V_ov1 / n - 0.1 V - V_X. At VCON_MAX that margin is 85 mV at tt,
100 mV at ss 85 °C and 68 mV at ff -40 °C. A fit of the plain triode equation
to I1 alone folds n into β1 and reads Gm about 25 % high.

Sizing refuses a design whose triode margin is negative at VCON_MAX at any
corner, whose Io is not below I1 at Gm = 10 µA/V, or whose control range does
not reach every target at every corner.

Against the simulated figures of the chosen design, sizing is within 1.6 % on
VCON at every target, within 6 % on gm_high (it neglects the finite output
resistance of the mirrors), within 1 % on supply current, and between 4 and
16 % high on offset sigma.

Kit facts found on the way
--------------------------

* The kit's mismatch model scales with the ``mult`` parameter, not with ``m``.
  An nfet_01v8 of four units written ``m=4`` alone gave 0.52 % current sigma,
  where four separate units and ``mult=4 m=4`` gave 0.30 and 0.37 %. xschem
  writes both, and every deck the project writes carries ``mult``.
* The model bins of nfet_01v8, pfet_01v8 and pfet_01v8_lvt stop at
  L = 20 µm, where ngspice reports ``could not find a valid modelname``.
* The threshold sigma of one unit from the mismatch run is given on the
  figures page. Referred to 1 µm² of gate, pfet_01v8_lvt is about 9.0 mV·µm a
  device, against 6.3 for pfet_01v8.

Power-down
----------

PD is active high. An inverter inside the core makes PDB. Power-down cuts every
path from VDD to VSS, and it keeps node Y and the gate line NA of the nMOS
mirror at their operating voltages, so they need not be recharged at wake.
Most of the capacitance on Y is the gate-to-channel capacitance of M2, M4 and
M9, so those devices keep their sources on VDD, and their current is cut at
the drain side. Cutting them at their sources was tried first. The source
nodes then collapsed and pulled Y from 0.81 V to about 0.2 V within 40 ns,
which would have cost about 1.3 µs of wake-up.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices in power-down
     - State of the branch
   * - Io sources M5A, M5B
     - MS5A, MS5B open
     - cut at the source
   * - Io reference M5R
     - MS5R always on (it matches MS5 so that Io stays at 1 : 1)
     - the bias current is off (a testbench source now, the bias core in
       ``gm_cell``)
   * - regulation devices M3A, M3B
     - MSGP open, MSGN pulls the gate line G3 to VSS
     - M3 off
   * - M2A, M2B
     - MD2A, MD2B open between M2 and X
     - no current. The channel of M2 stays on VDD, so Y keeps its charge.
   * - output mirrors M4, M9 with cascodes M6, M7
     - MCPP open, MCPU pulls the cascode gate line VCPI to VDD
     - M6 and M7 off
   * - nMOS mirror M10, M11 with cascode M12
     - MD10A, MD10B open the diode connection of M10. MCNP open, MCND pulls
       VCNI to VSS.
     - M12 off, NA floats
   * - triode devices M1A, M1B
     - none
     - X falls to VSS through M1
   * - inverter MINVP, MINVN
     - none
     - static CMOS

The supply current with PD asserted at VCON_MAX is 0.4 nA at tt, 1.8 nA at
ss 85 °C and 0.1 nA at ff -40 °C (``benches/core/pd.sp``), against the
0.1 µA limit.

While asleep, Y first rises by 65 to 75 mV as the channels of M2, M4 and M9
fill in, and NA falls by about 110 mV. Scratch transient runs of the core with
the study's biases then gave, at ss 85 °C, a further drift of 13 mV on Y and
26 mV on NA over 100 µs. Over 1 ms NA rose to 0.98 V, and over 10 ms to 1.80 V,
because the off-leakage of M7 charges it. The design states 100 µs as the
longest sleep for which its wake-up figures hold, and the wakeup testbench
sleeps 100 µs (``t_sleep`` in ``design/gm_cell/params.spice``).

Regulation loop
---------------

The loop gain is measured on side A by double injection at the break between
the drains on Y (M3A, M5A) and the gates on Y (M2A, M4A, M9A). ``cuecell.loop``
makes a copy of the core netlist with those gates on their own net, and
``benches/core/loop.sp`` injects a voltage and a current there. The return
ratio is (Tv Ti - 1) / (Tv + Ti + 2). A voltage injection alone would be wrong
on this loop, because Y is driven by current sources and its capacitance sits
on the load side. No compensation is added, since the phase margin is at least
57° everywhere.

.. list-table::
   :header-rows: 1

   * - Gm target (µA/V)
     - Corner
     - Loop unity gain (kHz)
     - Phase margin (°)
     - Gm bandwidth (kHz)
     - Gm peaking (dB)
     - Step, outputs held: settling (µs) / overshoot (%)
     - Step as a resistor into 1 pF: settling (µs) / overshoot (%)
   * - 10
     - tt / ss 85 °C / ff -40 °C
     - 282 / 300 / 260
     - 83.7 / 81.7 / 85.9
     - 336 / 371 / 302
     - 0 / 0 / 0
     - 2.33 / 0, 2.13 / 0, 2.56 / 0
     - 1.55 / 70, 1.83 / 71, 1.61 / 70
   * - 30
     - tt / ss 85 °C / ff -40 °C
     - 670 / 713 / 606
     - 73.4 / 69.4 / 77.6
     - 1024 / 1254 / 818
     - 0 / 0 / 0
     - 0.82 / 0, 0.66 / 0, 0.99 / 0
     - 1.08 / 88, 1.37 / 90, 0.85 / 85
   * - 50
     - tt / ss 85 °C / ff -40 °C
     - 1024 / 1104 / 915
     - 64.2 / 57.1 / 71.2
     - 2159 / 2600 / 1527
     - 0 / 0.29 / 0
     - 0.35 / 0.7, 0.54 / 6.9, 0.56 / 0
     - 1.38 / 98, 2.69 / 102, 0.79 / 95

The Gm bandwidth follows the loop, which is slowest at the bottom of the range
where gm2 is smallest. Gm itself shows no peaking above 0.3 dB. The cell
connected as a resistor into 1 pF per output rings with 70 to 102 % overshoot,
because the Gm bandwidth (0.3 to 2.6 MHz) lies below the crossover of that
outer loop near Gm / (2π C), 1.6 to 8 MHz. At ss 85 °C and Gm = 50 µA/V the
ringing lasts 2.69 µs, longer than the wake-up budget.

Wake-up
-------

``benches/core/wakeup.sp`` connects the core as a resistor with 1 pF to
ground on each output, drives it from ±40 mV through bench resistors of 1/Gm,
and adds an ideal common-mode feedback of 100 µA/V that stands in for the
CMFB of ``gm_cell``. The core is awake for 5 µs, asleep for 100 µs, and awake
again. ``cuecell.wake`` takes the settled values from a PD = 0 operating point
of the same deck and reports the time after PD falls at which Gm stays within
1 % and the output common mode within 10 mV. It also checks that no node
leaves the rails by more than 0.1 V while asleep, and that the sleeping supply
current is below 1 µA.

.. list-table::
   :header-rows: 1

   * - Gm target (µA/V)
     - tt (µs)
     - ss 85 °C (µs)
     - ff -40 °C (µs)
   * - 10
     - 2.75
     - 2.72
     - 2.82
   * - 30
     - 1.68
     - 2.24
     - 1.57
   * - 50
     - 2.38
     - 4.79
     - 1.29

The wake-up row (at most 2 µs) is met at three of the nine points. In every
case Gm is the slower part, and the common mode settles within 0.05 µs. At
Gm = 10 µA/V, Gm is proportional to V_X (about 32 mV at tt), so 1 % of Gm means
V_X within about 0.3 mV. The regulation loop has a time constant near 0.56 µs
there (unity gain at 282 kHz), so any disturbance of X or Y at wake needs about
4.6 time constants, near 2.6 µs, to settle to that accuracy. At the top of the
range at ss 85 °C the ringing of the resistor connection dominates.

.. list-table::
   :header-rows: 1

   * - Step of the wake-up budget
     - Budget (µs)
     - Core study at tt, Gm = 10 µA/V
   * - bias core start and distribution
     - 0.4
     - not part of the core study. The bias is ideal and present at once.
   * - Y from its sleeping voltage, C_Y ΔV_Y / (I1 - Io)
     - 0.5
     - 2.8 pF × 31 mV / 0.9 µA = 0.10 (ΔV_Y after a 20 µs sleep)
   * - regulation loops and mirrors
     - 0.3
     - loop time constant 0.56 µs, so V_X needs about 2.6 µs to reach 1 %
   * - output settling into 1 pF
     - 0.5
     - the resistor connection rings, 1.55 µs to 1 %
   * - reserve
     - 0.3
     -
   * - total
     - 2.0
     - 2.75 measured

Attempts on wake-up
~~~~~~~~~~~~~~~~~~~

Each attempt below was simulated with the benches of this study on a scratch
copy of the core netlist. None is kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1 (kept)
     - the design above
     - 2.72 to 2.82 µs at Gm = 10 µA/V, 4.79 µs at ss 85 °C and 50 µA/V
   * - 2
     - a capacitor of 0.5 or 2 pF from X to Y on each side, in parallel with
       M3
     - Gm bandwidth at tt falls from 336 to 282 and 188 kHz at 10 µA/V, and
       from 2.16 to 1.59 and 0.94 MHz at 50 µA/V. At the bottom of the range X
       is a low-impedance node (gds1 + gm3' near 120 µA/V against gm2 near
       10 µA/V), so the capacitive path cannot hold it.
   * - 3
     - X held while asleep: a switch between each M1 and X, and a transmission
       gate in the drain of M3 in place of pulling its gate low (pulling the
       gate low then kicked the floating X to -0.27 V)
     - 2.66 to 2.79 µs at Gm = 10 µA/V and 5.04 µs at ss 85 °C and 50 µA/V, no
       better, because the loop time constant dominates
   * - 4
     - mirror units of L = 6 µm and 4 µm at the same W/L (C_Y near 1.0 and
       0.45 pF)
     - Gm bandwidth at tt rises to 1.09 and 3.75 MHz at 10 µA/V and to 6.7 and
       11.0 MHz at 50 µA/V. Wake-up at 10 µA/V becomes 2.79 to 4.17 µs
       (L = 6 µm) and 2.95 to 4.23 µs (L = 4 µm). At 50 µA/V no run gives a
       figure. The resistor connection does not settle within 10 µs after
       release (L = 6 µm at every corner, L = 4 µm at ff -40 °C), or a node of
       the testbench's VCON-search instance leaves the rails while asleep and
       the run is refused (L = 4 µm at tt and ss 85 °C). Sizing predicts
       5.75 mV of offset sigma at L = 6 µm.

Faster mirrors buy Gm bandwidth only with offset, and they did not shorten the
wake-up in these runs. The wake-up row therefore stays open at Gm = 10 µA/V and
at the top of the range at ss 85 °C, with 4.79 µs as the worst figure.

Open items
----------

* The wake-up row, as above.
* The excess phase of the integrator at 4 MHz (a stretch row). With a Gm
  bandwidth of 0.3 to 2.6 MHz it will be far above 3°. The phase bench is not
  built yet.
* At wake the cascode nodes PA, QA and RA recharge through M6, M7 and M12, and
  each output takes a common-mode pulse of about 200 fC, which the CMFB of
  ``gm_cell`` has to absorb.
* Over sleeps of 1 ms and longer, NA drifts up, and M11 sinks a surge from its
  output at wake.

Running the study
-----------------

``make study`` netlists the schematics, runs sizing and every bench at every
corner and target, with 40 mismatch samples at tt for each target, and writes
``doc/half_circuit_figures.rst`` and ``build/study/figures.json``. It makes 69
nominal runs, 120 mismatch runs and 4 sizing runs. Its last run took 9.7
minutes on 8 cores, most of it in the wake-up and resistor-step transients and
the mismatch runs.
