.. ------------------------------------------------------------------------------
.. datasheet.rst  datasheet of the rxamp receive amplifier
.. ------------------------------------------------------------------------------

=====================================
rxamp wideband receive amplifier
=====================================

1 Description
=============

rxamp is a temperature-stable wideband receive amplifier, delivered as a hard
macro in IHP SG13G2 for the duty-cycled body-area radio of a wearable patient
monitor. It is built from 1.2 V sg13_lv devices on a 1.08 V to 1.32 V supply,
takes a 100 ohm differential source and drives a following mixer of 100 fF per
side.

Two NMOS differential stages carry the gain. Each output is loaded by a
gyrator active inductor, a strong-inversion PMOS whose gate is fed from its
drain through an NMOS triode resistor Mr in weak inversion, so the stages are
shunt-peaked. Mr's gate is set by a matched diode-connected weak-inversion
device Md on each output, which carries a copy of the beta-multiplier current
I_R, so R = U_T / (k I_Md) follows that current's temperature law. The core's
tails and bleeds come from a second beta multiplier with a flatter law of its
own. Each stage's inductor current is held at a share of its half-tail
current by a current loop on the stage's bleed (section 1.1), so the gain
does not follow the bleed's mirror errors. A 4-bit binary trim scales the
whole bias, and a power-down pin, a settle window after enable and a
source-follower output buffer complete the macro. The followers' sinks run
from their own reference (vbf) at about four times vbn's current density, so
they load the outputs with a quarter of the drain area. The untrimmed
part of Md's current follows the core multiplier's law, which holds R lower
at cold than I_R alone would and keeps the slow part's cold peaking down.
The input, the interstage and the buffer are AC coupled through cap_cmim with
rppd bias resistors.

.. code-block:: text

             vdd --------------+---------------------+--------------------+
                        +------+------+       +------+------+      +------+------+
   inp/inn --||-- rppd->| stage 1     |--||-->| stage 2     |--||->| follower    |--> outp/outn
   (100 ohm)    to vcm  | pair + AI   |  vcm  | pair + AI   | vcmb | buffer      |    (100 fF)
                        +------+------+       +------+------+      +------+------+
     pd, trim[3:0] --> bias: two beta multipliers, start-up, trim DACs, vcm, vcmb,
                       trimmed core (vbp) and I_R (vtp) references, follower sink
                       reference (vbf), settle window

1.1 Gain hold
-------------

Two sense PMOS of each stage have their gates on the inductor gates, which sit
at the output level at DC, so they copy the inductor current without loading
the outputs. A copy of the tail, cascoded from vcm so that it sees the tail's
own VDS, takes back the share of the branch that the inductor must carry, and
a copy of I_R adds to the sense current so that the share falls as the pair's
gm/ID falls with temperature. The difference runs in a diode whose mirror is
the bleed's master, so a surplus of inductor current turns the bleed up. The
loop gain is about 3 to 6 (bench stability). While the settle window is open
the bleed gates are tied to a replica of each stage's bleed master, which
carries twice the master's final current copied from vbp, so they start at
their level after enable at every code. The replicas draw no current outside
the window. A PMOS gate capacitor from each bleed line to vdd (about 150 fF in
stage 1 and 100 fF in stage 2) sets the loops' dominant pole, so the gain
holds keep 58 degrees or more (bench stability). The sense drains do not
follow the supply, so the held share falls as the supply rises and the gain
rises by about 2 dB from 1.08 to 1.32 V at ff, 85 C.

The table gives the share of the half-tail current that each side's
inductor carries at code 5, stage 1 and stage 2 (schematic, operating points
of ``rxamp.acbench`` decks run outside the project, on the held design before
the bleeds were shortened; not repeated since).

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C
     - 85 C
   * - ss, 1.08 V
     - 0.257 and 0.320
     - 0.226 and 0.287
   * - tt, 1.2 V
     - 0.220 and 0.275
     - 0.198 and 0.253
   * - ff, 1.08 V
     - 0.218 and 0.273
     - 0.198 and 0.253

The macro contains no clocked logic, so it has no logic testbench, reset test
or digital implementation flow.

Every figure in this datasheet names the run that made it and whether it comes
from the transistors with the drawn gain core extracted (capacitance only) and
the other blocks as schematics ("extracted"), from the schematic of every block
("schematic"), or from the Verilog-A model ("model").

2 Pins
======

The macro has the pins below. The trim pins and pd are static CMOS levels held
by the host.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - inp, inn
     - input
     - RF input, AC coupled inside the macro, 100 ohm differential source
   * - outp, outn
     - output
     - to the mixer, DC level set inside, 100 fF per side
   * - pd
     - input
     - power-down when high
   * - trim3 to trim0
     - input
     - binary trim code of the whole bias, trim3 the most significant bit

3 Operating conditions
======================

The macro was simulated over the recommended conditions below and nowhere
else. Its absolute maximum ratings are those of the kit's sg13_lv devices
given in the process specification of the kit, and were not characterised
here.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - Source resistance, differential
     -
     - 100
     -
     - ohm
   * - Load capacitance per output
     -
     - 100
     -
     - fF
   * - Input amplitude for linear operation, differential peak
     -
     -
     - 10
     - mV

4 Electrical characteristics
============================

The table gives the figures of ``signoff run signoff/rxamp.toml`` in the CI run
of this release (``bash .ci/run`` on a clean clone of the release), extracted, at the four sign-off corners. Each part
is trimmed as in production (section 12) at 27 C and 1.2 V on its own process:
the typical part gets code 6, the slow part code 11 and both fast parts code 5.
Gain and bandwidth are the lowest, drift the change and peaking the largest
over -20, 27 and 85 C at the corner's supply; peaking is the worst of 10
fixed-seed mismatch samples, and at ss_1v08_m20c also the mean + 3 sd of 100
(project row, section 7).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt_1v20_27c
     - ss_1v08_m20c
     - ff_1v32_85c
     - ff_1v08_85c
     - Unit
     - Status
   * - Differential gain at 100 MHz, trimmed code
     - min 20
     - 21.58
     - 20.71
     - 22.67
     - 20.83
     - dB
     - met
   * - -3 dB bandwidth at the held code
     - min 900
     - 917
     - 944
     - 969
     - 954
     - MHz
     - met
   * - Bandwidth drift, -20 to 85 C
     - max 12
     - 1.10
     - 1.56
     - 3.68
     - 3.76
     - %
     - met
   * - Peaking, 10 mismatch samples
     - max 1.5
     - 0.17
     - 0.68
     - 0.00
     - 0.03
     - dB
     - met
   * - Peaking, mean + 3 sd of 100 mismatch samples (project row)
     - max 1.5
     - 
     - 1.17
     - 
     - 
     - dB
     - met
   * - Settle time after enable
     - max 150
     - 112.5
     - 120.0
     - 102.0
     - 95.0
     - ns
     - met
   * - Enabled power, code 6
     - max 2
     - 1.858
     - 
     - 
     - 
     - mW
     - met
   * - Power-down supply current
     - max 1
     - 
     - 
     - 0.72
     - 
     - uA
     - met
   * - Input noise at 100 MHz (stretch)
     - max 6
     - 3.98
     - 
     - 
     - 
     - nV/rtHz
     - met
   * - Tone gain from power-up
     - min 20
     - 22.23
     - 21.86
     - 22.55
     - 20.74
     - dB
     - met
   * - Bias current after a slow supply ramp
     - min 5
     - 10.77
     - 7.55
     - 14.92
     - 13.55
     - uA
     - met
   * - Phase margin of the level drivers and gain holds
     - min 45
     - 50.3
     - 49.2
     - 47.3
     - 49.0
     - deg
     - met
   * - Least VDS - VDsat (project row)
     - min 50
     - 3.7
     - 11.8
     - -53.4
     - -35.9
     - mV
     - not met
   * - Model bandwidth error
     - max 10
     - 2.93
     - 2.64
     - 3.80
     - 4.55
     - %
     - met
   * - Model resistor law error (project row)
     - max 10
     - 5.41
     - 5.29
     - 6.40
     - 6.34
     - %
     - met

The headroom row is not met. Its attempts stand in the design notes (section
9.2). The least headroom is held by the replica of the tail bias in the gain
core: its pair half at ff and its tail half at tt and ss. The bias block's
DACs are next at ff and at ss with code 15 (design notes, sections 5.20 and
5.21). The bandwidth row is met at every corner since the bleeds were
shortened, the pairs redrawn and the trim bounded by each part's own draw
(design notes, section 9.1, attempts 7 to 12). The chain gain over the four
corners and -20, 27 and 85 C at each part's code spans 20.71 dB
(ss_1v08_m20c, 85 C) to 23.64 dB (ff_1v32_85c, -20 C), 2.93 dB, and 20.71 to
22.42 dB (1.71 dB) at 1.08 and 1.2 V, as ``python3 -m rxamp.gain_spread``
prints it in the CI run. The model's resistor law (project row)
is judged because the bandwidth moves little with R (design notes, section
11.2).

The corners pair each process with its own passives. The two parts that
pair them the other way round are judged in ``signoff/rxamp_crossings.toml``
on the same bench, trimmed at 27 C and 1.2 V and held at each supply over
-20 to 85 C. Their figures in the CI run are below.

.. list-table::
   :header-rows: 1

   * - Part
     - Code
     - Supply (V)
     - Gain (dB)
     - Bandwidth (MHz)
     - Drift (%)
   * - ff, wcs passives
     - 11
     - 1.08, 1.2, 1.32
     - 21.31, 22.28, 23.15
     - 947, 961, 972
     - 3.55, 3.39, 3.36
   * - ss, bcs passives
     - 6
     - 1.08, 1.2, 1.32
     - 20.21, 21.50, 22.46
     - 983, 1000, 1010
     - 2.30, 1.35, 1.10

5 Frequency response
====================

The response below is the typical part at its trimmed code at -20, 27 and
85 C, extracted (``make figures``, which runs ``rxamp.acbench`` on the netlist
of ``signoff sim signoff/rxamp.toml trimmed --corner tt_1v20_27c``).

.. image:: figures/frequency_response.png

The gain of each part of the chain at 100 MHz and code 5 is given below, from
the source EMF to the mixer load (an ngspice .ac deck built on
``rxamp.acbench`` with probes at each block's ports, run outside the project
on the netlist of bench enable, extracted core). The run was made on the held
design before the bleeds were shortened, the pairs redrawn and the input
capacitors grown from 1.5 to 2.2 pF, and was not repeated.

.. list-table::
   :header-rows: 1

   * - Part of the chain
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -20 C
     - ff, 1.08 V, 85 C
     - Unit
   * - Input coupling (100 ohm source, 1.5 pF, 40 kohm)
     - -0.84
     - -0.73
     - -0.97
     - dB
   * - Stage 1
     - 13.05
     - 12.73
     - 12.59
     - dB
   * - Interstage coupling
     - -0.66
     - -0.57
     - -0.79
     - dB
   * - Stage 2 with the buffer's input
     - 11.75
     - 11.33
     - 11.37
     - dB
   * - Buffer coupling
     - -0.26
     - -0.23
     - -0.30
     - dB
   * - Follower into 100 fF
     - -0.95
     - -0.88
     - -1.11
     - dB
   * - Chain
     - 22.10
     - 21.65
     - 20.79
     - dB

6 Gain and bandwidth against temperature and trim code
======================================================

The curves come from the model, fitted at each corner by bench model and swept
from -20 to 85 C in 5 C steps at every code (``make sweeps``, results in
results/model_sweep_CORNER.csv). The model agrees with the transistors within
5 % in bandwidth at the four corners (section 13).

.. image:: figures/bandwidth_temperature.png

.. image:: figures/gain_temperature.png

.. image:: figures/bandwidth_code.png

The table gives the model's figures at each corner's trimmed code (code 6
at tt_1v20_27c, 11 at ss_1v08_m20c and 5 at both ff corners, bench trimmed in
the CI run), over -20 to 85 C in 5 C steps (drift over the bandwidth at 25 C,
peaking the largest over every code and temperature). Bandwidth against code
is plotted at 25 C, the grid point next to the trim temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_m20c
     - ff_1v32_85c
     - ff_1v08_85c
     - Unit
   * - Trimmed code
     - 6
     - 11
     - 5
     - 5
     - 
   * - Bandwidth
     - 914 to 933
     - 957 to 970
     - 960 to 1019
     - 951 to 1013
     - MHz
   * - Bandwidth drift
     - 2.06
     - 1.35
     - 5.97
     - 6.35
     - %
   * - Gain at 100 MHz
     - 21.45 to 22.16
     - 20.38 to 21.30
     - 22.61 to 23.54
     - 20.55 to 21.57
     - dB
   * - Nominal peaking, every code
     - 0.22
     - 0.46
     - 0.07
     - 0.12
     - dB

The model reads the slow part's gain about 0.3 dB under the transistors at
85 C (20.71 dB in bench trimmed) and the fast parts' drift about 1.6 times
the transistors' (3.68 and 3.76 %). The rows are judged on the transistors.

7 Peaking under mismatch
========================

The peaking at the trimmed code, worst over -20, 27 and 85 C, of fixed-seed
mismatch samples, each part trimmed by the production procedure on its own
mismatch (bench trimmed, extracted). The locked row judges samples 1 to 10 at
every corner and the project row mean + 3 sd of samples 1 to 100 at
ss_1v08_m20c (CI run). The 100 samples of the other three corners come from
``signoff sim signoff/rxamp.toml trimmed --corner CORNER --samples 100``, run
outside CI on this release; CI prints the worst samples of each corner after
the sign-off run (``python3 -m rxamp.peaking_spread``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_m20c
     - ff_1v32_85c
     - ff_1v08_85c
     - Unit
   * - Worst of samples 1 to 10
     - 0.17
     - 0.68
     - 0.00
     - 0.03
     - dB
   * - Samples 1 to 10 with no peaking
     - 4 of 10
     - 0 of 10
     - 10 of 10
     - 9 of 10
     - 
   * - Mean of 100 samples
     - 0.12
     - 0.47
     - 0.00
     - 0.02
     - dB
   * - Standard deviation of 100 samples
     - 0.13
     - 0.23
     - 0.02
     - 0.04
     - dB
   * - Mean + 3 sd of 100 samples
     - 0.49
     - 1.17
     - 0.05
     - 0.16
     - dB
   * - Worst of 100 samples
     - 0.53
     - 1.09
     - 0.10
     - 0.23
     - dB
   * - Samples of 100 with no peaking
     - 24
     - 1
     - 92
     - 66
     - 

Sample 62 is the worst of 100 at every corner, tied with sample 55 at
tt_1v20_27c; it trims to code 6, 8, 3 and 3. The slow part peaks most at
-20 C. A part whose mismatch raises its peaking also gains bandwidth and
trims to a lower code, and the trim's cold peaking bound reads the typical
table, so the trim does not catch such a part: the peaking is held by the
circuit (design notes, section 12.13).

8 Enable timing
===============

After pd falls, a settle window of about 100 ns shorts the coupling networks to
their bias, boosts the slow bias lines, and then opens. pd itself fills the
window's delay node and the start-up's kick node within about 1 ns, so the
window opens in full and both multipliers restart after a power-down of 2 ns
or longer. The gain is within 1 dB of its final value after the times below
(bench enable in the CI run, extracted, 2 mV tone): at codes 0, 8 and 15 after
power-up, and at the part's trimmed code (6, 11, 5 and 5) after the running
part has been powered down for 30 ns and for 2 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_m20c
     - ff_1v32_85c
     - ff_1v08_85c
     - Unit
   * - Settle time, code 0, from power-up
     - 112.5
     - 120.0
     - 97.75
     - 95.0
     - ns
   * - Settle time, code 8, from power-up
     - 99.5
     - 119.5
     - 97.25
     - 95.0
     - ns
   * - Settle time, code 15, from power-up
     - 99.5
     - 119.25
     - 102.0
     - 95.0
     - ns
   * - Settle time, trimmed code, after 30 ns of power-down
     - 99.75
     - 120.0
     - 97.25
     - 94.75
     - ns
   * - Settle time, trimmed code, after 2 ns of power-down
     - 97.75
     - 109.75
     - 79.75
     - 92.0
     - ns

A pd pulse shorter than 2 ns moves pdb only part of the way, and the window
may not open, but the bias is disturbed less. At ss_1v08_m20c and code 11,
after pd pulses of 0.5 ns to 1 us, the gain was within 1 dB after at most
120.25 ns, and 24.5 ns after a 1 ns pulse (runs of the short power-down deck
in the design notes, section 5.30). In the window the bleed gates of
the gain holds are tied to replicas of their bleed masters, so every code
starts near its final gain. The measure slides a one-period window of the
100 MHz tone in 0.25 ns steps, so the times are good to 2 ns.

9 Power
=======

The enabled power at code 6, the typical part's code, and the power-down
current are given below (bench supply in the CI run, extracted core). The
power row applies at tt_1v20_27c only. The enabled supply current splits into
the bias block, the gain core with its gain holds, and the output buffer, as
the bench measures it on each block's own supply line.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ff_1v32_85c
     - Unit
   * - Enabled power, code 6
     - 1.858
     - 2.990
     - mW
   * - Bias block
     - 122.3
     - 180.1
     - uA
   * - Gain core
     - 1188.4
     - 1722.2
     - uA
   * - Output buffer
     - 237.9
     - 362.9
     - uA
   * - Power-down current
     - 0.022
     - 0.724
     - uA

Each corner's part draws the power below at its own code and 1.32 V, the
most at 85 C (operating point of the .ac deck of ``rxamp.acbench`` on the CI
run's netlists, extracted core, run outside CI on the design before the vbn
diode and its copy became chains, which changed the enabled power at tt by
0.001 mW). The fast part at code 5 and 85 C draws the most, 2.861 mW.

.. list-table::
   :header-rows: 1

   * - Part
     - Code
     - -20 C
     - 85 C
     - Unit
   * - Typical
     - 6
     - 2.021
     - 2.448
     - mW
   * - Slow
     - 11
     - 2.024
     - 2.449
     - mW
   * - Fast
     - 5
     - 2.370
     - 2.861
     - mW

The part with ff transistors and wcs passives, which the trim gives code 11
(section 12), draws 2.312 mW at -20 C and 2.771 mW at 85 C there (same deck,
run outside CI on this design's netlist).

The bias block's current at tt, 1.2 V and 27 C is split below. The figures
are the mean over the last 0.2 us of a 3 us transient of the supply bench's
circuit after enable, with the device currents saved (not kept in the
project). The bias block draws 121 uA at code 5 against a budget of 120 uA,
of which the vcm level and the two level drivers take 57 uA.

.. list-table::
   :header-rows: 1

   * - Block
     - Code 5
     - Code 8
     - Unit
   * - Beta multipliers, I_R (10 + 10 uA) and core (5 + 5 uA)
     - 30.0
     - 30.0
     - uA
   * - vbn reference
     - 5.0
     - 5.0
     - uA
   * - vbf reference
     - 10.0
     - 10.0
     - uA
   * - Core DAC reference and vbp
     - 15.5
     - 17.5
     - uA
   * - I_R DAC reference, vtp and vtn
     - 3.0
     - 3.4
     - uA
   * - vcm level and vcm driver
     - 36.6
     - 37.6
     - uA
   * - vcmb level and vcmb driver
     - 20.8
     - 20.8
     - uA
   * - Off DAC units and the rest of the bias block
     - 0.0
     - 0.0
     - uA
   * - Bias block
     - 120.9
     - 124.3
     - uA

10 Noise
========

The differential input-referred noise at 100 MHz is 3.98 nV/rtHz at the
typical corner (bench noise in the CI run, extracted). It is an estimate from
.noise on the transistors, which ngspice gives for the small-signal operating
point only.

11 Compression
==============

The input 1 dB compression point comes from a transient amplitude sweep of the
typical part at code 6, 27 C and 1.2 V, extracted, with a 100 MHz tone from
2 mV up in 1 dB steps (the steps of ``make compression``, run as
``python3 -m rxamp.compression --jobs 4``, results in
results/compression_tt_1v20_27c.csv).

.. image:: figures/compression.png

The gain is flat within 0.1 dB up to about 5.6 mV peak differential, then
expands by up to 3.1 dB near 32 mV, because Mr's conductance follows the swing
on its channel and the peaking of the active inductors grows, and only then
compresses. It falls 1 dB below its small-signal value (22.18 dB) at an input
of 72.2 mV peak differential (-15.9 dBm into 100 ohm, taking the source
amplitude as the pin voltage). The gain is within 0.5 dB of its small-signal
value up to about 11 mV peak.

12 Trim procedure
=================

The part is trimmed once on the tester, at 27 C and 1.2 V. The bandwidth and
the supply current are measured at code 8 with the 100 ohm differential source
and 100 fF per output of section 3, the set-up of the trim table, and
``python3 -m rxamp.trim BANDWIDTH_HZ --supply-ma CURRENT`` picks the lowest
code whose predicted bandwidth reaches 975 MHz within a cold peaking of 1 dB
and a supply power of 1.9 mW. When every code within both bounds is
predicted under the 900 MHz of the bandwidth row, the power bound is dropped.
When no code qualifies it returns the code of most bandwidth within the
bounds and says so. The code is then held over temperature. The trim table
(rxamp/trim_table.csv) is generated from the model fitted at typical by
``make trim-table``, which also records the typical part's supply current at
code 8 on the transistors.

The target is the least that covers what a part loses between its trim and
its worst temperature at its corner's supply: drift, the step from 1.2 to
1.08 V and the table's error for that part. Bench trimmed was run at the four
corners with 10 mismatch samples each (``signoff sim signoff/rxamp.toml
trimmed --corner CORNER``, extracted core, the previous release's design
with a 0.95 GHz target). The held bandwidth over the predicted one was 0.926 at
worst (ff_1v08_85c, sample 6, which alone lost 4.8 % to the table's error at
27 C), 0.944 at tt_1v20_27c and 0.946 at ss_1v08_m20c, and 0.975 to 1.002 for
the four nominal parts, so 900 MHz needs 972 MHz at the trim.

A code is within the power bound when the typical part would draw 1.9 mW or
less at it (the table's current), or when this part would (its own current at
code 8 scaled by the table). The power row judges the typical part, so a
fast part is never held below the typical part's codes, while a slow part,
which draws less at every code, may take a higher one. For the same reason
the bound gives way for a part that it would leave predicted under the
bandwidth row. The typical part is predicted at 920 MHz at code 6 and keeps
the bound. The part with ff transistors and wcs passives is predicted at
894 MHz at code 8, the last code within its 1.9 mW, and gets code 11, where
it draws 2.12 mW at 27 C and 1.2 V (``signoff/rxamp_crossings.toml``). In
the CI run the typical part gets code 6, where it is stopped by the power
bound short of the target, the slow part code 11 and both fast parts code 5.

Under mismatch in the CI run the held bandwidth stays under 900 MHz for 3 of
the 10 samples at tt_1v20_27c (887 to 897 MHz), 8 of the 100 at ss_1v08_m20c
(869 to 900 MHz) and 2 of the 10 at ff_1v08_85c (883 and 893 MHz). One of
them had reached the target (ss_1v08_m20c, sample 1, code 15). The others
were stopped by the power bound short of it, but were predicted at 903 MHz
or more, so the bound held. It gave way for 3 of the 10 samples at
tt_1v20_27c, which got codes 9 and 10, kept 958 to 974 MHz and draw 2.09 to
2.22 mW at 27 C and 1.2 V. Of 100 samples at tt_1v20_27c (``signoff sim
signoff/rxamp.toml trimmed --corner tt_1v20_27c --samples 100``, outside CI)
the bound gave way for 22, 27 draw more than 2 mW at their code (up to
2.28 mW) and 9 keep less than 900 MHz (down to 880 MHz). At ff_1v32_85c and
ff_1v08_85c, whose 100 samples trim alike, it gave way for 3, which draw up
to 2.53 mW at 27 C and 1.2 V. The bandwidth and power rows judge the nominal
parts.

13 Verilog-A model
==================

model/rxamp.va (module rxamp_model, compiled by ``make model`` with OpenVAF to
build/model/rxamp.osdi) has the macro's pins and is written as its equations:
two gm stages with their active-inductor loads (gm, gmp, go, cl, cg, the
gyrator resistor R = U_T / (kr I_Md) and the bridge cax across it), the three
coupling networks as high-passes, the follower with its output conductance and
capacitance, whose pole forms with the load, and the supply current with pd.
The trim code is read from the trim pins. Every quantity follows
Q s^a exp(b1 dT + b2 dT^2) with the trim scale s = (n0 + code) / (n0 + 8).

Bench model fits the parameters at each corner from block runs at -20, 27 and
85 C and codes 0, 8 and 15 (each block's transfer in the assembled macro and
the operating point of the core's devices) and compares the model's bandwidth
with the transistors' at the three temperatures and codes 0, 15 and the
trimmed code, which is not a fit point. Its figures in the CI run are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_m20c
     - ff_1v32_85c
     - ff_1v08_85c
     - Unit
   * - Largest bandwidth error
     - 2.93
     - 2.64
     - 3.80
     - 4.55
     - %
   * - Largest resistor law error
     - 5.41
     - 5.29
     - 6.40
     - 6.34
     - %
   * - Trim offset n0
     - 11.48
     - 11.33
     - 11.53
     - 11.55
     - 
   * - kr1, kr2
     - 2.81, 2.33
     - 2.97, 2.49
     - 2.69, 2.22
     - 2.81, 2.30
     - 

The model's compression comes from the pairs' current limit only, because Mr
is linear in it, so its 1 dB compression point (25.5 mV peak differential at tt, 27 C and code 6, ``make sweeps``) lies
far below the transistors'. Quote the transistor figure of section 11.

14 Layout
=========

The gain core is drawn by layout/gain_core.py from the sizes in
circuits/gain_core.sp. Each stage's pair is one row of fingers with shared
sources, its units in the common-centroid order A B B A B A A B, so the row is
symmetric about its centre with the two halves exchanged. A dummy unit closes
each end of the row, and the neutralization capacitor of each side sits
beyond it. Each drain net is a Metal2 comb over its own four drain strips,
and the two gate nets are strapped above the fingers at two heights, with
their vias at opposite ends. Each Md chain of two units is one row of four
fingers whose output (x1 or out) is a single inner strip, and the two chains
of a side flank that side's Mr. Parallel units of one instance (tails,
bleeds, active inductors, Mr) are drawn as one device of all their fingers.
The gate capacitor of each bleed line (xh1cap, xh2cap) is drawn as two
one-finger halves at the two outer ends of its stage's load row, and LVS
merges them back into one device. The halves of every row are mirrored about
the centre line.

Both tails lie along the bottom edge. Stage 1's load row is turned over and
sits below its pair, so that the bleed and active-inductor drains face the
pair. Stage 1's resistor row, the coupling capacitors and stage 2 follow
upward, so the outputs reach the top edge, which faces the buffer. Signal
buses over the rows are on Metal4 and the risers on Metal5. Devices of a loop
added to a stage (names beginning xh1 or xh2) are placed beside that stage in
the row of their type.

The core measures 20417 um2, has no DRC error, matches its schematic in LVS
and catches its planted LVS fault (``signoff run signoff/gain_core.toml``).
The other blocks are not drawn yet and are simulated as schematics with
estimated wire loads.

``make wiring`` sums the extracted capacitance on each signal net and runs
rxamp.acbench at tt_1v20_27c, 27 C, 1.2 V and code 6, the typical part's code
(``CODE`` sets another), on the schematic and on the extracted core of
``signoff sim signoff/rxamp.toml trimmed``. Its figures for this release are
given below.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted capacitance (fF)
     - Budget (fF)
   * - x1p, x1n
     - 32.6, 32.7
     - 15
   * - outp, outn
     - 17.0, 16.4
     - 15
   * - a1p, a1n
     - 17.7, 17.8
     - 10
   * - a2p, a2n
     - 12.8, 12.7
     - 10
   * - g2p, g2n
     - 17.1, 16.7
     - none

The extracted core reaches 923.6 MHz against 1022.4 MHz for the schematic, a
ratio of 0.903 against an aim of 0.90. The two inductor gates of a stage carry
equal wiring. The budget of x1p and x1n cannot be met with these device sizes,
because the kit's cells alone put about 23.5 fF on them. On outp and outn
they put 9.6 fF, which leaves 5.4 fF for the wiring (design notes, section
7.10). The inductor gates are left above their budget, because capacitance
taken off them lowers the bandwidth (design notes, sections 7.10, 7.12 and
7.16).

The picture below is written by ``python3 layout/gain_core.py --figure
doc/figures/gain_core.png``.

.. image:: figures/gain_core.png

15 Integration notes
====================

* The inputs are AC coupled inside the macro (2.2 pF with 40 kohm to vcm,
  a high-pass corner near 1.8 MHz), so the source needs no DC path and sets no
  bias. The bottom plates of the coupling capacitors face the pins.
* The outputs are source followers with their DC level set inside the macro
  (near 0.40 V at typical, bench model's operating point); a mixer that needs another level must be
  AC coupled. The bandwidth above holds for 100 fF per side, and the
  follower's pole moves with the load as gf / (co + C_load) in the model.
* The linear input range is small because Mr's conductance follows the swing
  on its channel; keep the input below the compression point of section 11 and
  expect the following mixer to see at most about 300 mV peak
  differential in the linear range.
* The trim code must be held static while enabled. After pd falls, allow the
  enable time of section 8 before the gain is used. pd needs no least high
  time, because the enable time of section 8 holds after a power-down of
  any length.
* pd high draws the power-down current of section 9; the outputs are then
  undefined.
