.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

===================
rxamp design notes
===================

Each note below is a failure met while the first cut was designed, with its
cause and the fix, or the reason it is still open. Block figures come from the
block runs named in each note. Whole-macro figures come from
``signoff run signoff/rxamp.toml`` on the schematic.

1 Gain core
===========

Block runs: ``make blocks`` (``benches/blocks/gain_core.py suite``, ideal
sources standing in for the bias, 1 pF and 40 kohm at the input, the buffer's
coupling network as load).

1.1 Tail current lost at low VDS
--------------------------------

The tails sit near their saturation voltage (0.13 V at tt). Mirrored from the
vbn diode at L = 0.26 um they lost about 24 % of their current at tt and more
at ss, because the diode sits at a far higher VDS. The tail gate is now set by
a local replica of a tail and a pair half, gated from vcm and fed 20 uA from two
copies of the vbp diode, so the replica tail has the real tail VDS. vbn is no
longer used by the core.

1.2 Net current in the sense resistors
--------------------------------------

Without a cascode the I_R sink of each stage took 14 % more current than its
source, and the difference put 45 mV across the sense resistors. Mr follows
that offset exponentially. The sink is now cascoded from vcm.

1.3 Gain short with a two-thirds bleed
--------------------------------------

With the bleed at two thirds of the branch current the core gave 20.5 dB,
because the L = 0.13 um pair has a gds/ID of about 1.1 and adds a quarter of
each output's conductance. The bleed now carries three quarters, and the core
gives 23.8 dB at tt and code 8.

1.4 Neutralization that conducts
--------------------------------

Same-size neutralization devices with their sources at the tail conduct in
antiphase and cancel part of the pair's gm. The neutralization devices have
drain and source tied, so they act as gate-drain capacitors only.

1.5 Low R in stage 1
--------------------

A stage 1 resistance of 2 to 3 kohm gave no extra bandwidth, because the
inductive rise stops at R and 1/g_mp is already about 1.5 kohm. Stage 1 runs
at R = 4.9 kohm with 16 fF of MIM added to the active-inductor gate.
The noise estimate stays at 5.04 nV/rtHz with it.

1.6 Power-down leakage through Mr
---------------------------------

Holding vrg at vdd in power-down raised the core's leakage at ff, 1.32 V and
85 C from 155 nA to 353 nA. vrg is held at vss, and the active-inductor gates
at vdd.

1.7 Bandwidth limited by gain-bandwidth (open)
----------------------------------------------

The core reaches 996 MHz at tt and code 8 with 23.8 dB, against the 1.3 GHz
that the budget asks of it. Stage 1 carries about 200 fF, of which stage 2's
input is 75 fF and the pair with its neutralization 77 fF. The trade at 0.7 dB
of peaking was about 20.5 dB at 1.3 GHz, 22.3 dB at 1.2 GHz and 23.8 dB at
1.0 GHz. Moving current between the stages did not change it.

2 Output buffer and input coupling
==================================

2.1 Follower bandwidth and pd switch
------------------------------------

With a separate pd switch at L = 0.13 um in each follower drain, the follower
reached 2.34 GHz at ss and leaked 60 nA at ff. The two switches now share one
drain node, where the differential signal current cancels, and are long
devices (L = 0.5 um). The follower reaches 2.43 GHz at ss and the buffer leaks
5 nA (block runs of the output buffer, not kept in the project).

3 Bias
======

Figures in this section come from block runs of the bias, not kept in the
project.

3.1 Multiplier leakage in power-down
------------------------------------

XMN2 alone leaked 0.45 uA at ff, 1.32 V and 85 C in power-down. A second off
device (XMN2EN) is stacked under it.

3.2 Start without the start-up path
-----------------------------------

The beta multiplier has a loop gain of K at leakage level and started by
itself with no start-up path. A clamp holds ngate low while the kick node is
high. With the start-up device removed the bias stays off at tt and ss, but it
still starts from leakage at ff, 1.32 V and 85 C (16 uA in the signoff run of
the planted fault).

3.3 Mirror errors from DIBL
---------------------------

The vbp copy ran 11 % high without a cascode, and the weak-inversion DAC units
about 40 % high. The vbp copy is cascoded, and each DAC switch is also its
unit's cascode. The DAC steps are now within 0.2 % of their ideal ratio at tt.

3.4 Replica of the tail level
-----------------------------

A saturated tail device under the vcm replica gives no defined drain voltage,
only mirror error. The replica pair stands on an rppd drop of 0.16 V, which is
PTAT like the tail's saturation voltage.

4 Whole macro
=============

4.1 Output level against the Md source
--------------------------------------

With the real bias each stage output sits about 10 mV above its Md source
(bench trimmed at tt_1v20_27c), against 2.5 mV with ideal bias currents. The
I_R copies that feed and drain the sense node differ by about 4 %, and the
difference flows through the 50 kohm sense network. R runs about 25 % low, and
peaking under mismatch reaches 2.8 dB at tt and 4.3 dB at ff. Fixed in the
corner work by a Md on each output (note 6.2).

4.2 Temperature law of the bias
-------------------------------

IB rises 44 % from -20 to 85 C at tt. The tails and bleeds follow it, so the
active-inductor current and g_mp rise with temperature. At the held code the
gain falls from 20.9 to 19.5 dB and the bandwidth rises from 854 to 1041 MHz
(20 % drift). The inversion level of the multiplier pair must move towards
constant-gm for the tails while I_R keeps the law that cancels the inductance
drift. Fixed in the corner work by a core law of its own (note 5.2).

4.3 vcm and vcmb under load
---------------------------

The super source followers that drive vcm and vcmb do not hold their level
under the 150 uA steps of the settle window. vcm overshoots to about 1.0 V when
the window boost switches on and drops to 0.59 V when it closes. The macro
still settles within 1 dB in 90 ns at tt and ss (bench enable).

5 Bias, corner work
===================

Figures in this section come from block decks of the bias at tt 1.2 V, ss
1.08 V (wcs) and ff 1.32 V (bcs), not kept in the project, and from
``signoff sim signoff/rxamp.toml BENCH --corner NAME``.

5.1 Trim of I_R alone
---------------------

Over all sixteen codes the first cut's bandwidth spanned 0.933 to 1.034 of
code 8's, far less than the process spread. The code now scales a core
reference (vbp) and I_R (vtp, vtn) together through two weak-inversion DACs of
21 fixed units and switched 2, 4, 8 and 16 units, from 0.7 to 1.7 times the
first cut's centre current. The step error is under 0.8 % at tt.

5.2 Core current law
--------------------

A second beta multiplier sets the core law through the split of its 7.2 kohm
source resistance between rsil (+3100 ppm/K) and rppd (+170 ppm/K). With
5.1 kohm of rsil the core current rises 11.8 % from -20 to 85 C at tt (14.2 %
at ss, 10.5 % at ff), against 44 % for I_R. A first deck without the fingered
devices gave +10 % where the real multiplier gave +23 %, because the fingers
set the inversion level; the law was then swept on the real topology.

5.3 DAC switches stuck off at ff, 85 C
--------------------------------------

The switch drive ran from dacgate, which sits at 0.23 V at ff and 85 C, so the
switches never closed and I_R stuck near 1.47 uA at codes 8 and 15. The drive
is now a transmission gate from the rail with a pull-down.

5.4 Off DAC units leaking
-------------------------

With the units about 0.1 V above vss an off switch passed 8 % of its unit at
ff and 85 C, so I_R at code 0 ran 10 % high with a law of +56 %. Longer
switches did not help. The drain of an off unit is now pulled to vdd through a
PMOS gated by its bit and by pd, at up to 10 uA.

5.5 vtn above vtp
-----------------

The 1:1 copy that feeds the vtn diode ran at 0.9 V of VSD against the diode's
0.46 V and gave 2 % more current. A series diode puts it within 0.1 % at tt.

5.6 Slow I_R lines after enable
-------------------------------

With DAC units of 1/30 uA at 1u/2u about 2.5 pF was charged by 1 uA, and vtp
stayed off until 75 ns after pd fell (enable 230 ns at ss). Units of 1/15 uA
at 1u/1u brought it to 160 ns, and a wider start-up sense pair to 150 ns on the
first-cut core.

5.7 Level drivers ringing
-------------------------

Bench stability gave the super source followers 13.6 degrees (vcmb driver,
window open) to 35.6 degrees, because the folding node and the output
sat at nearly the same frequency. A series RC at the folding node (20.8 kohm
of rppd and 340 fF of MIM) gives 63 to 70 degrees at the four corners
(``signoff sim signoff/rxamp.toml stability``).

5.8 vbp low after the kick
--------------------------

At 2u/0.5u the kick devices drove both multipliers to several times their
current, and vbp sat 0.1 V low for 30 ns at ss and -20 C. They are 0.5u/1u.

5.9 vtp slow after enable
-------------------------

vtp holds the diode and the core's four copies of I_R and settles with a time
constant of about 40 ns near its level. In the window the DAC reference takes
eight times its current and seven more diodes join the vtp diode, so vtp stands
at its level for every code. At ss, -20 C and code 8 it came within 5 mV of its
level 65 ns after pd fell, against 190 ns without the boost.

5.10 Level drivers after the window
-----------------------------------

With a 5 uA pull-up the super source followers could not hold vcm and vcmb
against the coupling networks after the window, and vcmb settled 0.14 V below
its level at ss and -20 C. The pull-up carries 20 uA in both drivers; with
5 uA in the vcm driver alone, the slowest code settled in 260 ns at ss and -20 C
(``signoff sim signoff/rxamp.toml enable --corner ss_1v08_m20c``). Boosted, the
vcmb driver's sink gate held 0.6 V when the window closed and vcmb fell 0.3 V
below its level, so the vcmb driver takes no boost.

5.11 No window at power-up
--------------------------

With the delay capacitor of the settle one-shot hung from vss, the delay node
started low at power-up and the window never opened on a 50 ns supply ramp:
at ss and -20 C bench function's 50 ns tone gain went 32.7, 30.8, 26.7, 25.3
and 25.0 dB from 350 to 600 ns, still falling. The capacitor hangs from vdd now,
so the window opens at power-up; the same run settles within 1 dB by 200 ns
and reads 24.85 dB from 400 to 600 ns.

The same change showed that bench enable had passed on a partly charged delay
node: it holds pd for 30 ns after the supply ramp, so the window it saw was
shorter than a part gets after a long power-down. With the node charged, code 0
settled in 210 ns at ss and -20 C (window closing at full boost: vcm 0.12 V
above its level in the window and 0.13 V below it after), and with a 30 um
delay resistor instead of 100 um, 260 ns.

5.12 Window close with the vcm boost on
---------------------------------------

With the delay node charged, the vcm driver's boost ran to the end of the
window. At ss, -20 C and code 0 its folding node sat at 0 V while the boost
held vcm, and after the window it took about 70 ns to rise, so vcm overshot or
dipped and the stage 1 gates followed it through their 60 ns bias network.
Runs of bench enable's deck at ss_1v08_m20c (code 0 unless named):

* full boost, 100 um delay resistor: 210 ns
* half boost: 140 ns; code 8 170 ns, code 15 200 ns
* a quarter of the boost: 270 ns
* half boost, folding node held at vbn in the window: code 15 210 ns
* the same with 150 um: codes 8 and 15 180 ns
* 30 um delay resistor, full boost: 260 ns
* a 30 uA vbn boost in the window: 180 ns at half boost, 130 ns with the kept
  design, but code 15 then took 190 ns

Kept: the full boost ends about 12 ns before the window, through a second
inverter of high threshold on the delay node; the folding node stands at vbn
in the window; the delay resistor is 150 um. ``signoff sim
signoff/rxamp.toml enable`` then gives 150 ns at ss_1v08_m20c and
tt_1v20_27c (code 0 the slowest), 90 ns at ff_1v32_85c and 120 ns at
ff_1v08_85c. The row is met with no margin at code 0. The slow part was
first taken to be the Md gate node, charged by 1.8 uA at code 0; the runs
below show that it is the vcm step at the window's close.

Repair attempt for margin, after the model work. The deck of bench enable at
ss_1v08_m20c (extracted core) was rerun with each bias edit applied to its
netlist, and the settle time taken by the bench's own measure (tone gain
period by period, 1 dB window) at codes 0, 8 and 15:

* as built: 150, 120, 120 ns
* vtp window bank of three diodes instead of seven (vtp at the level of
  twice the code's current in the window): 150, 120, 120 ns
* the same with one diode (four times): 150, 120, 120 ns
* vcmb driver boosted in the window: 160, 150, 150 ns, with its folding
  node held at vbn as the vcm driver's the same; with that and the one-diode
  vtp bank: 160, 150, 130 ns, with the three-diode bank 160, 150, 150 ns
* vcm driver's boost at two thirds (48 um): 160, 150, 150 ns; at half:
  190, 120, 120 ns
* vcm driver's folding node released when the boost ends instead of when
  the window closes: 270 ns at code 0; not held at all: 270 ns at code 0

None gave margin; the bias is kept as built. Gains stage by stage in the
same run (code 0, as built) show where the time goes: the gain reaches its
final value inside the window, 120 ns after pd falls, and the Md gate lines
are within 10 mV of their level 110 ns after pd falls (with the one-diode
vtp bank 20 ns earlier, at no gain in settle time), so the Md gate node noted above is not what sets
the figure. When the window closes, vcm, held about 100 mV high inside it
by the boost against the sink at vbn, falls and undershoots by 47 mV. The
stage 1 inputs stand on their 40 kohm bias networks and do not follow, so
the pair's common source moves against the replica that sets vtail, tail 1
carries more current, the inductor current moves 3.3 times as much (notes
6.6), and stage 1 loses 0.7 to 1.0 dB (up to 1.4 dB in all) for 30 ns. A repair
needs vcm held by its own loop at its level inside the window, so that the
close is no step. Note 5.19 records that rework.

5.13 The chosen laws against the laws that null the drift
---------------------------------------------------------

``make analysis`` (``python3 -m rxamp.core_analysis``, schematic, the core's
references fed from ideal currents at code 8) gives, per corner, the
sensitivities of ln bandwidth and ln m to temperature at fixed currents, to
ln core current and to ln I_R, and the two laws that hold both:

.. list-table::
   :header-rows: 1

   * - Corner
     - ln bw per K (1e-3)
     - ln m per K (1e-3)
     - to core, bw and m
     - to I_R, bw and m
     - Laws that null both, -20 to 85 C
   * - tt_1v20_27c
     - +0.173
     - -0.601
     - +0.588, +0.534
     - -0.134, -0.416
     - core -8.8 %, I_R -23.7 %
   * - ss_1v08_m20c
     - +0.343
     - -0.444
     - +0.576, +0.493
     - -0.148, -0.443
     - core -11.8 %, I_R -21.7 %
   * - ff_1v32_85c
     - +0.176
     - -0.509
     - +0.601, +0.563
     - -0.133, -0.384
     - core -8.7 %, I_R -23.9 %
   * - ff_1v08_85c
     - +0.354
     - -0.496
     - +0.618, +0.612
     - -0.150, -0.422
     - core -13.0 %, I_R -27.7 %

At fixed currents the chain's gain falls from 23.98 to 21.80 dB between -20
and 85 C at tt, and from 22.95 to 20.58 dB at ff_1v08_85c, while a core
current 0.8 times lower costs another 0.5 dB. The nulling laws, with falling
currents, would put the hot gain at ff_1v08_85c under 20 dB. The kept laws
are a core current rising 11.8 % (note 5.2) to hold the hot gain, and the
multiplier's own I_R law of +44 %. By the sensitivities above they give
+0.33e-3 per K in ln bandwidth at tt, 3.5 % over the range, against 3.7 %
measured by bench trimmed on the extracted core; m then falls about 15 % from
-20 to 85 C, which leaves the cold end with the most peaking, 0.50 dB at
most in the trim table.

5.14 Narrow vbn diode
---------------------

The vbn reference was halved to 5 uA at the same vbn. A single 2.5 um finger
of the diode ran 12 mV above the old vbn, because of its narrow channel, and
the follower sinks drew 12 % more current (transient of the supply deck's
circuit at tt and code 5, device currents saved, not kept in the project). The
diode is 3.05 um wide, set at tt for the old vbn (0.347 V).

5.15 vcmb level source shared with the driver
---------------------------------------------

The source of the vcmb replica also feeds the level-shift diode of the vcmb
driver (2.5 uA from an ngate copy). Halved with the replica, it left the
replica about 1.3 uA and vcmb fell from 0.84 V to 0.75 V (same transient).
Only the replica's share is halved now. Its width and resistor are set at tt
for the old output level (0.39 V) with the followers at 120 uA.

5.16 Halved branches and the resistor heads
-------------------------------------------

With the pgate branches of both multipliers at half current, the source
resistors at twice their drawn length ran 1.2 % (I_R) and 0.6 % (core) high,
because the rppd heads (35 ohm um at each end) do not scale with length. The
lengths are 31.67 um and 16.27 um, which restore the currents within 0.5 %
(same transient).

5.17 vbp slow at half the DAC current
-------------------------------------

With the core DAC at half current (units of 1/6 uA, vbp diode 1 um wide) the
macro settled in 220 ns at ss_1v08_m20c and code 0, against 150 ns before,
and in 100 ns at tt (``signoff sim signoff/rxamp.toml enable``). At code 0 the
vbp line and the core's copies are charged by 3.5 uA only. With the DAC back
at full current and the other cuts kept, code 0 settled in 130 ns at ss
(bench enable's deck at code 0, not kept in the project). The DAC and the vbp
diode keep their first sizes.

5.18 Settle time after the current cuts (open)
----------------------------------------------

With the cuts of notes 5.14 to 5.16, bench enable gives 130, 130 and 120 ns at
codes 0, 8 and 15 at ss_1v08_m20c, against 150, 120 and 120 ns before, and
110, 100 and 100 ns at tt. Code 8 at ss overshoots by 1.04 dB when the window
closes and stays one period longer outside the 1 dB band. The settle window
and the boost set this timing, and each cut moves it. Runs of bench enable's
deck (not kept in the project), codes 0, 8 and 15 in that order:

* vbn, the replica or the followers taken back alone: code 8 still 130 ns
  at ss
* the I_R multiplier taken back: code 8 120 ns but code 0 170 ns at ss
* both multipliers taken back, the other cuts kept: 160, 130 and 140 ns at ss
* I_R pgate branch at three quarters: code 8 130 ns at ss
* kick devices at 0.5u/2u: code 8 140 ns at ss
* kick devices at 1u/1u: 120, 110 and 110 ns at ss, 130 ns at every code at tt
  (``signoff sim signoff/rxamp.toml enable``), where the gain dipped 1.9 dB
  when the window closed
* kick devices at 0.8u/1u: 110, 110 and 130 ns at ss, code 8 and 15 120 ns at
  tt, code 8 within 0.11 dB of the band's edge

The kick devices keep their first size. A window that closes on the level of
the core and buffer bias rather than on a fixed delay would remove the
dependence, but the settle one-shot is outside this change.

5.19 vcm driver loop closed in the window
-----------------------------------------

Bench enable's measure took the tone gain over whole periods from pd falling,
so its figure moved in 10 ns steps. It now slides a one-period window in 0.25
ns steps, and the settle time is placed 0.15 of a period into the first window
after the last one outside 1 dB. An amplitude step then reads within 2 ns of
its time (the measure's tests). With this measure the design as built gives
the times below (``signoff sim signoff/rxamp.toml enable --corner CORNER
--samples 0``, extracted core), in ns for codes 8, 0 and 15:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 8
     - Code 0
     - Code 15
   * - tt_1v20_27c
     - 133.50
     - 143.25
     - 133.25
   * - ss_1v08_m20c
     - 127.75
     - 144.25
     - 132.00
   * - ff_1v32_85c
     - 107.75
     - 108.75
     - 107.00
   * - ff_1v08_85c
     - 113.25
     - 113.75
     - 113.75

The settle switches short the stage 1 and stage 2 gates to vcm, so the tone
is 5 dB or more below its final gain until the window closes, about 120 ns
after pd falls at ss and -20 C and 105 ns at tt. Every figure is that close
plus the disturbance that follows it. The repair closes the vcm driver's loop
inside the window (the folding node is no longer held at vbn), adds a boost
sink of twelve sink widths on the same gate, switched off with the boost, so
that the loop can sink the boost current with its gate near its working
point, and keeps the folding node above a floor while vcm is still below its
level. The attempts ran the deck that ``signoff sim`` wrote for bench enable
in ngspice at one code with the bias netlist edited (decks not kept), at
ss_1v08_m20c unless named, settle time in ns:

1. Loop closed, boost sink switched with the boost by an inverter of
   0.5u/0.5u, boost timing as built: code 0 133.0. In the window vcm sat
   20 to 40 mV above its level instead of 100 mV, but while vcm charged the
   folding node stood at 0 V and then took 30 ns to reach the sink's gate
   voltage through its RC, and vcm overshot 100 mV.
2. As 1, with the follower and its current source at twice their width and
   current (same density as the level shift, the current taken from the
   sink's share of the 20 uA pull-up) and the boost sink switched by a PMOS
   from vcm: 144.25. The PMOS opened before the boost switch, vcm rose and
   the folding node climbed to 0.56 V.
3. As 1 with the doubled follower, and the boost ended by a one-shot of its
   own (150 um rppd, 18 um square MIM), about 45 ns before the window
   closes: codes 8, 0 and 15 124.75, 125.50 and 148.00 (``signoff sim``),
   tt code 0 104.25, ff_1v32_85c 98.00, 98.50 and 98.00 (``signoff sim``).
   At code 15 vcm had not reached its higher level when the boost ended, the
   folding node then took 45 ns to rise, and vcm stood 60 mV high when the
   window closed.
4. As 3, with the folding node held in the window at a replica of the sink
   (8 uA into 8u/0.13u): code 0 138.00, code 15 172.75. The held gate made
   the boost sink take 20 to 35 uA of the boost while vcm charged, and at
   code 15 vcm was still 30 mV low when the window closed.
5. As 3, with the floor on the folding node: code 15 124.50, code 0 148.50.
   After the short boost the 20 uA pull-up alone could not hold vcm against
   its load in the window, vcm fell 30 mV below its level, and it overshot 35
   mV when the window closed.
6. As 5, with the boost sink's inverter at 2u/0.13u and 1u/0.25u: 124.50
   and 148.75.
7. As 6, with the one-shot's MIM at 22 um (boost about 18 ns longer): code 0
   138.50.
8. As 6, with the boost ended by the window's own delay node as built
   (kept): codes 8, 0 and 15 123.75, 133.75 and 124.75, tt code 0 117.75.
9. As 8, with the boost device at 36u/0.25u (a quarter of the gate area on
   pgate): code 0 139.00.
10. As 8, with the follower and its current source back at 8u and 1u:
    code 0 144.25.

Kept: attempt 8. ``signoff sim signoff/rxamp.toml enable --corner CORNER
--samples 0`` gives, in ns for codes 8, 0 and 15:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 8
     - Code 0
     - Code 15
   * - tt_1v20_27c
     - 117.75
     - 117.75
     - 117.75
   * - ss_1v08_m20c
     - 123.75
     - 133.75
     - 124.75
   * - ff_1v32_85c
     - 92.50
     - 97.25
     - 92.50
   * - ff_1v08_85c
     - 94.25
     - 94.50
     - 94.25

The doubled follower and the boost sink's gate load raise the drivers' loop
gain and unity frequency, so the least phase margin falls from 65.7 to 67.7
degrees (last CI run) to 47.96 to 52.12 degrees (``signoff sim
signoff/rxamp.toml stability --corner CORNER --samples 0``), still above the
45 degree row:

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm driver, closed
     - vcm driver, open
     - vcmb driver, closed
     - vcmb driver, open
   * - tt_1v20_27c
     - 57.5
     - 56.9
     - 54.1
     - 49.7
   * - ss_1v08_m20c
     - 58.9
     - 60.9
     - 55.7
     - 52.1
   * - ff_1v32_85c
     - 55.3
     - 50.0
     - 51.3
     - 48.0
   * - ff_1v08_85c
     - 57.3
     - 54.9
     - 54.0
     - 51.2

The least margin is the vcmb driver's with the window open, a state that the
bench gives both copies although the macro's vcmb driver never takes the
boost. The floor on the folding node sits outside the driver and is not in
the bench. It passes about 0.1 uA at the working point and only loads the
node further, so it lowers the loop gain in the window.

The boost sink and the floor carry current only in the window, and the
follower's extra 2.5 uA is taken from the sink's share of the pull-up. Bench
supply at tt_1v20_27c gives 1.8328 mW with the repair against 1.8340 mW as
built (bias block 161.55 against 161.56 uA, ``signoff sim
signoff/rxamp.toml supply --corner tt_1v20_27c --samples 0``, both run on
the extracted core), and the power-down current at ff_1v32_85c is 0.515 uA
(0.50 uA in the last CI run).

Bench startup gives 10.76, 7.56, 14.90 and 13.54 uA and bench function
22.727, 24.835, 21.407 and 20.702 dB at tt_1v20_27c, ss_1v08_m20c,
ff_1v32_85c and ff_1v08_85c (``signoff sim`` at each corner, ``--samples
0``), within 0.02 dB and 0.01 uA of the last CI run.

The target of 130 ns is missed at ss_1v08_m20c and code 0. In that run vcm
sits about 20 mV above its level in the window, and the level itself falls
about 30 mV over the window's last 30 ns, 12 mV of it within a nanosecond of
the boost switching off. The sink's gate then rises 40 mV above its working
point and returns in about 15 ns at the folding node's 5 uA, so vcm dips 18 mV
below its final value just after the window, while the stage 1 gates stay
where the window left them. Reaching 130 ns there needs a level that is
settled before the boost ends, or a boost that ends without moving the level.

5.20 I_R DAC reference under VDsat at ff, 85 C (open)
----------------------------------------------------

With units of 1u/1u at 1/15 uA the I_R DAC runs in weak inversion, and its
reference diode XDREF stands at 0.115 V of VGS against a VDsat of 0.131 V at
ff_1v32_85c (-15.9 mV, -19.7 mV at ff_1v08_85c, bench headroom). With the
units and the diode at 0.25u/4u (16 times as dense) and the cascodes and
switches at 0.25u/2u a unit (4 times), at the gate area they had, the
diode keeps 27.6 mV at ff_1v32_85c and 23.3 mV at ff_1v08_85c, the cascode
39.0 and 33.9 mV, and the switches 130 mV at ss_1v08_m20c and code 15
(operating point of the schematic macro at code 5, and code 15 at ss, deck
run outside the project, not kept). The output current moves by -0.6 % at
tt_1v20_27c, +1.2 % at ss_1v08_m20c and -3.1 % at ff_1v32_85c (code 5, same
runs). The narrow fingers lower the threshold, so each step of density buys
less VGS than in the core DAC. Units
at 0.5u/8u, the same density at four times the area, gave 38 to 42 mV, but
the macro then settled in 229.5 ns at ss_1v08_m20c and code 8 against
123.0 ns (bench enable's deck at code 8 alone, extracted core, not kept), so
they were taken back. The 0.25u/4u sizes were taken back too, because the
settle time rose at code 15 (attempt 5 of section 9.2) while the replica
still sets the headroom row. The DAC needs its density back once the replica
is repaired, with a settle window that allows for its larger gate swing.

5.21 Core DAC under VDsat at ff, 85 C, and its switches at ss (open)
--------------------------------------------------------------------

The core DAC's reference diode XDREFC and its units stand at 0.115 V of VGS
at ff_1v32_85c, 17.7 mV under VDsat (21.5 mV at ff_1v08_85c), and its
switches keep 21.9 mV at ss_1v08_m20c and code 15, because every unit drain
sits at the reference VGS (0.28 V there) and vbp stands only 0.40 V above
vss. A denser DAC lifts the reference VGS at both corners, so the switches
need a higher vbp. Three repairs were run and none is kept:

1. Units and diode at two 0.5u/1.3u fingers a unit (21 times as dense), the
   vbp diode, xref_1, xref_2 and XCMSRC three times as wide: the DAC clears
   58 to 77 mV at ff and the switches 50.4 mV at ss and code 15
   (operating point, schematic). The lower VSG of vbp also sets the bleed
   gates in the settle window, and the macro settled in 185.0 ns at
   ss_1v08_m20c and code 8 against 123.0 ns with the vbp diode at 2 um
   (bench enable's deck at code 8, extracted core, not kept).
2. The denser units alone: the window is unchanged (123.0 ns), but the
   reference VGS rises 0.07 V at ss and -20 C, and the switches at code 15
   lose as much of their 21.9 mV.
3. The cascode gate set by a diode on an rppd (170 um) from half of the
   reference current, so that the unit drains sit near 0.2 V at every
   corner: every core DAC device clears 40 mV, but the units then work at
   another VDS than the diode, and the output moved by +2.5 % at tt and
   -3.4 % at ss
   (operating point, schematic).

A bleed level in the window that does not follow the vbp diode would let
repair 1 stand.

5.22 Bias current for the next trim code (open)
-----------------------------------------------

The trim procedure allows a code only while the typical part draws 1.9 mW or
less at tt, 27 C and 1.2 V (1.583 mA), and code 7 drew about 1.647 mA, so the
bias block was to give up about 65 uA with every reference level kept where
it was. Each change was sized in a 3 us transient of the supply bench's
circuit with the bias netlist edited and the device currents saved (not kept
in the project), at tt, 27 C and codes 5 to 8, and checked at ss, -20 C,
code 11 and ff, 85 C, code 5. Two changes are kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Saved at code 6 (uA)
   * - Both multipliers' ngate branches at their pgate branch's current and density (I_R 20 to 10 uA, core 10 to 5 uA)
     - 15.1
   * - Gates of the off DAC units held at vss
     - 11.6

The ngate diodes keep their density, so ngate, ngatec and every copy of
them stand where they stood. An off DAC unit had its gate on the reference
line and its drain pulled to vdd (note 5.4), so it drew its unit current
from the supply. A transmission gate now passes the reference to a unit's
gate only while its bit is set, and a pull-down holds the gate at vss
otherwise. vbp and vtp move by less than 0.01 mV at code 6.

Bench supply at tt_1v20_27c and code 6 (``signoff sim signoff/rxamp.toml
supply --corner tt_1v20_27c --samples 0``, extracted core) gives the current
by block below, in uA.

.. list-table::
   :header-rows: 1

   * - Block
     - Before the cut
     - After the cut
   * - Bias (run_bias)
     - 148.91
     - 122.21
   * - Gain core (run_core)
     - 1192.80
     - 1192.93
   * - Buffer (run_buffer)
     - 237.95
     - 237.96
   * - Enabled power (mW)
     - 1.8956
     - 1.8637

The cut is 26.7 uA at code 6 and about 25 uA at code 7, where fewer DAC
units are off (transients above). Code 7 would draw about 1.622 mA, 39 uA
over the bound, so the typical part stays at code 6. The larger cuts tried
moved a level at a corner or slowed the settle time, and are recorded in
notes 5.24 to 5.29.

The rows below were run before and after the cut with ``signoff
sim signoff/rxamp.toml BENCH --corner CORNER --samples 0``.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before the cut
     - After the cut
   * - enable (ns)
     - tt_1v20_27c
     - 103.25
     - 100.50
   * - enable (ns)
     - ss_1v08_m20c
     - 148.00
     - 138.75
   * - trimmed gain (dB)
     - tt_1v20_27c
     - 21.66
     - 21.66
   * - trimmed bandwidth (MHz)
     - tt_1v20_27c
     - 931.15
     - 931.15
   * - trimmed gain (dB)
     - ss_1v08_m20c
     - 20.77
     - 20.766
   * - trimmed bandwidth (MHz)
     - ss_1v08_m20c
     - 965.1
     - 965.13
   * - headroom (mV)
     - tt_1v20_27c
     - 3.65
     - 3.65
   * - headroom (mV)
     - ss_1v08_m20c
     - 11.8
     - 11.79
   * - headroom (mV)
     - ff_1v32_85c
     - -53.44
     - -53.35
   * - stability (deg)
     - tt_1v20_27c
     - 50.3
     - 50.33
   * - stability (deg)
     - ss_1v08_m20c
     - 49.4
     - 49.37
   * - power-down current (uA)
     - ff_1v32_85c
     - 0.56
     - 0.566

The figures before the cut are of the design with the 45 um input capacitors
(section 9.1, attempt 10); those with two decimals were run for this note,
the others are its first runs. Bench startup gave 10.77 uA at tt_1v20_27c
and 7.55 uA at ss_1v08_m20c and bench function 22.307 dB at tt_1v20_27c.
Bench enable gave 86.00 ns at ff_1v32_85c (103.5 ns in the CI run of the
previous release, not rerun for this note). Bench enable at ff_1v08_85c, startup and
function at the ff corners, and stability and headroom at ff_1v08_85c were
not run.

5.23 Narrow ngate finger
------------------------

The I_R multiplier's ngate branch was first cut to 5 uA with XMN1 as one
2 um finger. The narrow finger stood 19 mV higher than the 4 um fingers at
the same density, ngate rose from 352 to 371 mV, and the core drew 1383 uA
against 1189 uA (tt, code 6, supply deck's circuit). Both ngate diodes keep
4 um fingers, so the ngate branches run at 10 and 5 uA.

5.24 I_R pgate branch at half current
------------------------------------

The I_R multiplier's pgate branch at 5 uA, at the same density with a
64.3 um source resistor, saved 4.8 uA more and held pgate and ngate within
0.4 mV at the three corners. Bench enable then gave 107.75 ns at
tt_1v20_27c (code 0) against 103.25 ns, because pgate, which carries the
drivers' boost and pull-up gates, charges from half the current after
enable. Bench enable's deck at tt and code 0 gave 100.00 ns with the pgate
branch at 10 uA and the other cuts kept, and 103.25 ns with the DAC change
alone (not kept). The pgate branch keeps 10 uA.

5.25 Level drivers at half their pull-up (open)
-----------------------------------------------

Both pull-ups at 10 uA save 14.6 uA more. With the vcmb driver unboosted,
the macro settled in 224 ns at ss_1v08_m20c and code 15 and in 190 ns at
code 0 (bench enable's deck at one code, bias netlist edited, not kept),
because vcmb stood 0.4 V under its level when the window closed and its
load charged from the pull-up alone. With the vcmb driver boosted as the vcm
driver is and its follower 3 % narrower to hold vcm, bench enable gave
138.25 ns at ss_1v08_m20c and 107.75 ns at tt_1v20_27c, bench stability's
deck 46.3 to 48.7 degrees at the four corners, and bench headroom 3.66 mV at
tt_1v20_27c and -53.42 mV at ff_1v32_85c, against 3.65 and -53.44 mV. Those
runs still had the halved pgate branch of note 5.24, which sets the tt
figure, and the cut was not rerun without it. The boosted vcmb overshoots
to 1.15 V in the window at tt and stands 15 to 20 mV high 50 ns after the
window closes, which a boost sized for the vcmb load would avoid.

5.26 Level drivers at a quarter of their pull-up
------------------------------------------------

With the followers at half current (XFOK 1 um, XFOL 7 um), 5 uA pull-ups and
the vcmb driver boosted, 8.4 uA more was saved, and bench enable gave
133.75 ns at ss_1v08_m20c, 102.75 ns at tt_1v20_27c, 103.5 ns at ff_1v32_85c
and 90.0 ns at ff_1v08_85c. Bench stability then gave the vcmb driver 37.8
degrees with the window open at tt_1v20_27c. A 100 um resistor at the
folding node brought the least margin to 49.7 degrees, but at the lower
currents the drivers' offset follows the corners less well: vcm moved
-2.2 mV at ss, -20 C and +3.6 mV at ff, 85 C, and bench headroom fell to
9.8 mV at ss_1v08_m20c and -56.8 mV at ff_1v32_85c, against 11.8 and
-53.4 mV. A lower vcm narrows the tail's VDS at ss and a higher one the tail
replica's at ff, so the level has to hold at both.

5.27 Narrow copies in the vcm level
-----------------------------------

The vcm level replica, its drop copy and the level shifts of both drivers
were halved at the same densities (replica 0.6 um, vbp copy 0.5 um, shift
sink 0.5 um), which saved 12.8 uA at code 6. Set at tt, vcm then moved
+7.2 mV at ss, -20 C and code 11 and -8.7 mV at ff, 85 C and code 5,
because the narrow devices do not follow the wide ones across the corners.
With the shift sink as two stacked 1 um devices vcmb stood 29 mV high at ff.
The level keeps its first sizes.

5.28 vbf and vbn at half current
--------------------------------

vbf at 5 uA from one 0.67 um diode gave the old vbf at tt, but the follower
sinks drew 8 % more at ss, -20 C and 5 % less at ff, 85 C. A diode of two
stacked 1.38 um fingers held them within 4 % and 3 %, and bench trimmed
gave 928.98 MHz at tt_1v20_27c with it and 929.72 MHz with the old diode
(other cuts of note 5.25 in place, 931.1 MHz before the cuts), but bench
headroom judges the lower finger, which stands in triode by design, at
-85.2 mV (ss_1v08_m20c). vbn at 2.5 uA moved by +2.7 and -2.6 mV at ss and
ff against tt from a narrow 1.85 um diode, and by +3.0 and -4.3 mV from a
stacked pair. Both keep their first sizes.

5.29 Other cuts not kept
------------------------

Each of these was run in the supply deck's circuit at the corners named in
note 5.22 (not kept):

* The core multiplier's pgatec branch at 2.5 uA, its diode kept at 4 um:
  vbp fell 4.3 mV and the core drew 3.2 % more at tt.
* XMN1 at 4u/2u for a 5 uA ngate branch: ngate fell 45 mV and I_R with it.
* The followers at a quarter of the shift device's current: vcm 6.7 mV low
  at ss, -20 C and code 11.

5.30 No window after a short power-down
--------------------------------------

Bench enable ramped the supply and released pd, so the settle one-shot
always began with the delay node charged at power-up (note 5.11). No bench
enabled a part that had been running. In power-down the idle inverter
charges delay (1 pF) through XRDLY with a time constant near 80 ns, and
nothing else set it. A short power-down therefore left the window shut,
and vtp, pulled to vdd in power-down, returned without the boost.

Bench enable now also starts the part enabled at its trimmed code and
raises pd for 30 ns and for 2 ns (deck enable_pd.sp). On the design before
the fix it gave, at tt_1v20_27c (code 6), 124.75 ns after 30 ns and
243.50 ns after 2 ns, and at ss_1v08_m20c (code 11) 164.75 ns after 30 ns.
That last figure is taken against the mean of the run's last 100 ns
(21.40 dB), still 0.34 dB under the 21.74 dB that the same part settles
to after the fix. Its gain was 1.8 dB low 100 ns after pd fell and
0.7 dB low 150 ns after. After 2 ns at ss_1v08_m20c the gain did not settle
at all, at -62.5 dB 380 ns after pd fell (``signoff sim
signoff/rxamp.toml enable``, extracted core). The fast corners settled in
43 to 69 ns.

The attempts below ran enable_pd.sp at ss_1v08_m20c and code 11 on the
netlists of that run, with the pd pulse length changed in a copy of the deck
(outside the project). Times are in ns after pd falls.

1. A PMOS from vdd to delay, gated by pdb (XDSET, 2u/0.13u): 120.50 after
   30 ns and 127.75 after 10 ns, but 153.00 after 5 ns, where delay reached
   only 0.82 V, and no settling after 2 ns.
2. XDSET at 8u/0.13u: 123.25 after 10 ns and 153.75 after 5 ns. Delay was
   full after 2 ns and the window opened, but the gain did not settle after
   1, 2 and 3 ns. The core multiplier stayed in its zero state, with pgatec
   at 1.01 V and vbp at 0.76 V against 0.42 V at the end of the run. XSET
   (0.5u/0.5u) had lifted kick to 0.16 V only, while the off switches
   pulled pgatec to vdd, so neither the kick nor the multiplier's own loop
   started it again.
3. XSET at 2u/0.13u as well: 8.75 after 0.5 ns, 71.00 after 1 ns, 104.75
   after 2 ns, 117.50 after 3 ns, 115.25 after 5 ns and 120.25 after 30
   ns. After 1 ns pdb fell to 0.16 V, kick rose to 0.40 V and delay to
   0.29 V, so the window stayed shut while pgatec rose to 0.70 V.

Kept: XSET at 4u/0.13u in two fingers and XDSET at 16u/0.13u in four. Both
fill their nodes in about 1 ns from pdb, before the off switches have
stopped a multiplier. At ss_1v08_m20c and code 11 the same runs give:

.. list-table::
   :header-rows: 1

   * - pd high (ns)
     - 0.5
     - 1
     - 2
     - 3
     - 5
     - 10
     - 20
     - 45
     - 100
     - 1000
   * - Settle time (ns)
     - 8.75
     - 24.50
     - 109.50
     - 118.00
     - 115.25
     - 120.25
     - 119.75
     - 119.75
     - 119.75
     - 119.50

After 1 ns pdb falls to 0.20 V, kick rises to 0.61 V and delay to 0.49 V,
and the window does not open, but the bias is disturbed less and the gain
is within 1 dB sooner. From 2 ns on both nodes are full when pd falls. For
pulses over 45 ns the deck's pd rose at 20 ns and the run was lengthened to
400 ns after pd fell.

Bench enable on the kept design (``signoff sim signoff/rxamp.toml enable``,
extracted core) gives the times below in ns.

.. list-table::
   :header-rows: 1

   * - Case
     - tt_1v20_27c
     - ss_1v08_m20c
     - ff_1v32_85c
     - ff_1v08_85c
   * - Code 8 from power-up
     - 107.50
     - 119.25
     - 97.25
     - 95.00
   * - Code 0 from power-up
     - 112.75
     - 120.00
     - 98.00
     - 95.00
   * - Code 15 from power-up
     - 107.75
     - 119.25
     - 102.00
     - 95.00
   * - Trimmed code, 30 ns of power-down
     - 107.25
     - 119.75
     - 97.50
     - 94.75
   * - Trimmed code, 2 ns of power-down
     - 97.75
     - 109.50
     - 80.00
     - 92.00

The power-up cases moved by -12.5 to +16.75 ns against the design before
(100.25, 119.25, 85.25 and 107.5 ns at their slowest code). XDSET now
holds delay at vdd until pd falls, 23 mV above where the capacitor had
left it at tt, so the window closes about 2 ns later. When the settle
switches open they leave a differential step at the output that depends on
the tone's phase at that instant. In the deck at tt and code 0, with the
nodes saved (outside the project), the mean of the output over one period
around the close reached -21.1 mV against +7.9 mV before, and the sliding
gain swung by up to 1.4 dB while the step decayed, against 0.25 dB before.

Bench supply gives 0.724 uA in power-down at ff_1v32_85c and 1.858 mW at
tt (``signoff sim signoff/rxamp.toml supply``). XDSET and XSET carry
current only while they fill their nodes, and in power-down both of their
ends stand at vdd. The new device shifts the mismatch draws of every device
after it (note 12.12). Bench trimmed keeps its nominal figures at every
corner, and the worst peaking of ten samples is 0.47, 1.10, 0.00 and
0.14 dB at tt_1v20_27c, ss_1v08_m20c, ff_1v32_85c and ff_1v08_85c, against
0.53, 1.07, 0.03 and 0.19 dB before (``signoff sim signoff/rxamp.toml
trimmed``, with the shunt of note 8.3).

6 Gain core, corner work
========================

Figures in this section come from ``make blocks`` (block testbench with the
bias stand-ins of the interface) unless a note names another run.

6.1 Sink copy off by 10 %
-------------------------

A 4u/4u sink copy of I_R with 0.4 V on its drain carried 10 % more than its
diode at 0.19 V, which alone gave 1.7 to 3.4 mV across a 20 kohm sense
network. The sink is gone (note 6.2).

6.2 One Md for both sides
-------------------------

With one Md at the stage's common mode, the stage's own differential offset
(14 to 41 mV from pair mismatch times gain) moved each side's R by 20 to 50 %,
a ln R spread of 13 to 17 %. Each side now has its own 1:1 copy of I_R and its
own Md, whose source is that side's output, so the offset between Mr's source
and Md's source is nil by construction and no sense network is left.

6.3 Md on the output costs bandwidth
------------------------------------

Six series Md units at half of I_R put their gate capacitance on the output
and cost 13 % of bandwidth. Md is now two chains of two units at the full I_R.

6.4 Peaking against the code
----------------------------

With I_R following the code, R fell as 1/s while g_mp rose as s to the 0.6, so
code 0 peaked 1 dB more than code 15. Each Md now also gets 0.7 uA of untrimmed
current from a vbn copy, cascoded from vcm because a bare copy with 0.8 V on
its drain gave 40 % more at ff and 85 C.

6.5 Neutralization junctions
----------------------------

MOS neutralization devices with drain tied to source put their junctions on
the outputs and cost 6 % of bandwidth. The pairs are neutralized by MIM.

6.6 Tail error multiplied in the AI current
-------------------------------------------

The AI current is half the tail less the bleed, so a tail error shows about
four times over in g_mp. Changes of tail L or of the replica swung the gain
by about 1 dB and the bandwidth by about 10 %.

6.7 Buffer sinks never judged
-----------------------------

The buffer's sinks were named xsp and xsn, which matched the settle-switch
pattern of the headroom bench, so they were listed as by design. They are now
xsinkp and xsinkn.

7 Layout of the gain core
=========================

Figures in this section come from ``make layout``, ``signoff run`` of the
gain core configuration with a schematic copy without wire loads,
``signoff sim`` of bench trimmed with the drawn core, and ``make wiring``.

7.1 Gates not joined by the PCell
---------------------------------

The kit's MOS PCell has no gate contact or poly strap. Each device gets its
own poly bar, contacts and Metal1 strap above the active area.

7.2 Off-grid rows and thin straps
---------------------------------

Centred rows fell off the 5 nm grid, and a one-finger source strap was
narrower than Via1. Positions are snapped and straps are at least 0.3 um wide
and 0.5 um long (M2.d).

7.3 Ring corners and small via pads
-----------------------------------

The Metal1 sides of the guard ring did not meet at the corners (M1.b), and
small Metal3 and Metal4 pieces failed the area rules. The ring is one piece,
and capacitor via stacks get 0.7 um pads.

7.4 Resistor segment pitch
--------------------------

At a segment pitch of 1.1 um the folded resistors broke the SalBlock, pSD and
EXTBlock spacing rules. At 0.86 um those layers abut and DRC is clean.

7.5 Wiring from a spine
-----------------------

The first floorplan joined every net on a spine at the left, which put 198 fF
on x1 and gave 334 MHz at tt on the extracted core. Risers near each net's own
devices, stage order around the coupling capacitors and Metal3 buses over the
rows brought x1 to 44 fF.

7.6 Doubled junction of tied devices
------------------------------------

For a transistor with drain and source on one net, Magic's netlister wrote the
node's whole junction a second time (x1p showed 413 um of perimeter, 222 um of
it the double). With MIM neutralization no signal device has tied terminals,
and the extracted junction agrees with the kit's formula (x1p 182 um against
199 um).

7.7 Shorts from a capacitor's via pad
-------------------------------------

When a neutralization capacitor was lined up with its transistors, the Metal3
pad of its via stack landed on the bus over the row and shorted x1p to x1n. It
is placed by the stack's centre now.

7.8 Risers under the coupling capacitors
----------------------------------------

Bias risers under the Metal5 plates each added about 3 fF to x1p. Capacitor
plates are obstacles for risers.

7.9 Buses shorted through the neutralization plates
---------------------------------------------------

Signal buses moved from Metal3 to Metal5 crossed the Metal5 bottom plates of
the neutralization capacitors in the pair rows, and LVS found inp shorted to
inn and outp to outn. The buses are on Metal4 and every riser on Metal5, which
the capacitor plates and via stacks already keep clear of. The move changed
the wire load of x1p by less than 0.3 fF (``make wiring``).

7.10 Wire budgets below the devices' own capacitance
----------------------------------------------------

With the first floorplan the extracted core reached 741.6 MHz at tt, 27 C and
code 5 against 941.0 MHz for the schematic (``make wiring``). Without its
wire capacitors the same extracted netlist gave 914 MHz, so most of the loss
is in the extracted capacitance. Much of that capacitance is inside the kit's
cells, though. Each PCell of the core was extracted alone with Magic (outside
the project) and its capacitance assigned to the nets of its instance. This
gave 23.5 fF on x1p and x1n (8.2 fF from the Metal5 plate of the coupling
capacitor to substrate, 5.9 fF between drain and source strips of the pair),
9.6 fF on outp and outn, 7.9 fF on g2p and g2n, and 3.0 and 1.8 fF on the AI
gates. The 15 fF budget of x1p and x1n is below that floor. Wider pitches for
signal tracks and risers, Metal4 buses and moving the bias PMOS out of the
signal path each changed the signal nets by less than 1 fF and the bandwidth
by at most 1 MHz.

With capacitors to ground at the floor added to the schematic, the macro gave
847 MHz (ratio 0.90), and 857 MHz at the budgets. These lumped runs read about
4 % high, because the extracted netlist lumped the same way gave 773 MHz
against 742 MHz for the extracted run itself. Removing 8 fF from the AI gates
of stage 2 lowered the bandwidth by 21 MHz, because that capacitance adds to
the inductance, so the budget of a2p and a2n works against bandwidth. All of
these were scratch rxamp.acbench runs at tt_1v20_27c, code 5, 27 C, 1.2 V,
not kept in the project.

7.11 Pair fingers written as separate devices
---------------------------------------------

Magic writes every finger as a device of its own. The pairs drawn with six
and four fingers gave 914 MHz without wire capacitors, against 941 MHz for the
schematic. Drawn with two wider fingers each, the extracted core gives
975 MHz without wire capacitors and 810.2 MHz with them, against 740.4 MHz with
six and four (``make wiring``). The schematic with two fingers gives 959 MHz,
so the drawn pair and the schematic differ by this choice. The extracted
capacitance of x1p fell by 3 fF and that of inp by 4 fF. Bench trimmed on the
extracted core now gives 798.5 MHz at tt, 21.21 dB of gain and 0.40 dB of
peaking at nominal mismatch (``signoff sim signoff/rxamp.toml trimmed
--corner tt_1v20_27c --samples 0``). The same bench gives 621.4 MHz at
ss_1v08_m20c, 984.3 MHz at ff_1v32_85c and 867.4 MHz at ff_1v08_85c, where the
gain is 20.40 dB against its 20 dB limit. Bleeds drawn with two fingers as well
gave 862 MHz, but their current changed with the finger width and the core
gain of the gain core configuration fell below its 23.2 dB, so they keep
four.

7.12 Wiring of the signal nets after the shorter bleeds
-------------------------------------------------------

The extracted core kept 0.857 of the schematic's bandwidth at tt, 27 C, 1.2 V
and code 6 (871.2 against 1016.2 MHz, ``make wiring``). The changes below were
measured one after the other with ``make wiring``, except where a scratch
extraction is named. The scratch runs extracted the script's GDS with Magic as
the sign-off does and ran rxamp.acbench on the netlist of bench trimmed at
tt_1v20_27c with that core, outside the project. They read within 1 MHz of
``make wiring``.

.. list-table::
   :header-rows: 1

   * - Change
     - x1p (fF)
     - outp (fF)
     - a2p (fF)
     - g2p (fF)
     - Extracted (MHz)
     - Ratio
   * - none
     - 37.3
     - 21.9
     - 15.6
     - 21.5
     - 871.2
     - 0.857
   * - via stacks of the neutralization capacitors facing outward (scratch)
     - 36.9
     - 21.7
     - 15.6
     - 21.4
     - 873.8
     - 0.860
   * - and parallel units drawn as one device
     - 35.9
     - 19.7
     - 12.6
     - 21.7
     - 878.5
     - 0.865
   * - and 3 um between the neutralization capacitors
     - 35.7
     - 19.7
     - 12.6
     - 21.8
     - 880.0
     - 0.866

The two neutralization capacitors of a pair row sat with their via stacks side
by side at the centre line, and their plates and stacks put 0.56 fF between
x1p and x1n and 0.37 fF between outp and outn. Merging the units shortened the
buses over the load and resistor rows and left out a gate stub for each unit.
It also took 3 fF off each inductor gate, which lowered the peaking at tt from
0.18 to 0.05 dB (scratch). The core gain of the gain core configuration is
23.29 dB at ss_1v08_m20c after these changes, against 23.31 dB before.

With every riser, bus, channel track and via pad of x1, outp, outn and g2
removed from the extracted netlist of the first row of the table, the core
reached 939 MHz (ratio 0.924, scratch). The buses alone were worth 32 MHz and
the buses over the pairs 19 MHz of that. The aim of 0.90 therefore needs about
two thirds of that wiring gone. The pair units spread each drain net over the
whole row for the common centroid, and a pair drawn as one strip of fingers
with shared sources and gates strapped on alternate sides would shorten those
buses most. Section 7.14 draws the pairs so.

7.13 Wiring changes that did not help
-------------------------------------

Each of these was measured against the first row of the table in section 7.12
and then dropped.

* Keeping the track between the two nets of a pair empty in a channel moved
  the settle track off the g2 tracks and took 1.0 fF off g2p, but the g2
  tracks then coupled to each other and the bandwidth stayed at 871.3 MHz
  (``make wiring``).
* A track pitch of 1.5 or 2.0 um beside signal nets changed no signal net by
  more than 0.5 fF (scratch), because the sidewall coupling reaches several
  um.
* Devices placed 0.6 um apart instead of 1.0 um moved a riser and put 11 fF
  more on x1p (scratch).
* Drawing the tall devices of the load rows with fingers of at most 3.5 um
  shortened those rows by 20 um, but the narrow fingers of the gain hold's
  I_R copies moved the held share, so the gain rose by 0.9 dB and the
  bandwidth fell to 863.0 MHz (scratch). Fingers of the loop devices are kept
  as in the netlist.
* 5 um between the neutralization capacitors gave the same bandwidth as 3 um
  (scratch).

7.14 Pairs as one row of fingers
--------------------------------

The pair units were separate devices in a common centroid, so each drain net
ran on a Metal4 bus over the whole 41 um row and its neutralization
capacitors. Each pair is now one device of sixteen fingers with shared
sources, its units in the same A B B A B A A B order, and each drain net is a
Metal2 comb over its own four strips. LVS compares parallel devices as one,
so the eight fingers of each half match the schematic's four units. Both
gate nets are strapped on the gate side at two heights, because stage 2's
gates must both reach the coupling capacitors below, and stage 1 is drawn
the same way. The dummies stay at the ends of the row and the
neutralization capacitors move beyond them.

The changes below were measured one after the other with ``make wiring``
(tt_1v20_27c, 27 C, 1.2 V, code 6), and every row was kept. The first row is
the layout of section 7.12 as it stood.

.. list-table::
   :header-rows: 1

   * - Change
     - x1p, x1n (fF)
     - outp, outn (fF)
     - a1p, a2p (fF)
     - g2p, g2n (fF)
     - Extracted (MHz)
     - Ratio
   * - none
     - 35.7, 36.4
     - 19.7, 19.6
     - 16.7, 12.6
     - 21.8, 20.0
     - 880.0
     - 0.866
   * - pairs as one row of fingers
     - 34.3, 34.5
     - 17.9, 17.7
     - 16.8, 12.7
     - 16.9, 16.8
     - 901.5
     - 0.887
   * - and the two Md units on the output either side of Mr
     - 34.1, 34.3
     - 17.6, 17.4
     - 16.7, 12.5
     - 16.9, 16.8
     - 902.5
     - 0.888
   * - and the output of those Md units on their inner strip
     - 33.4, 33.7
     - 16.9, 16.7
     - 16.7, 12.5
     - 16.9, 16.8
     - 910.5
     - 0.896
   * - and stage 1's load row turned over below its pair
     - 32.7, 32.6
     - 16.7, 16.5
     - 17.6, 12.5
     - 17.1, 16.9
     - 913.1
     - 0.898
   * - and diodes joined to their gate strap, ring ties on the sources' side
     - 32.6, 32.6
     - 16.8, 16.5
     - 17.6, 12.5
     - 16.9, 16.8
     - 913.2
     - 0.899
   * - and each Md chain drawn as one row of four fingers
     - 32.5, 32.4
     - 16.7, 16.3
     - 17.7, 12.7
     - 16.9, 16.8
     - 918.4
     - 0.904

The devices of a pair row span 27 um instead of 41 um, and the combs
replaced the buses over the pairs. The g2 nets gained most (5 fF), because the gate
straps of stage 2 now lie in one short row above the coupling capacitors.
Each Md unit on the output had the output on both outer strips, so the drawn
junction on x1 and out was twice that of one inner strip. In the turned load
row the bleed and active-inductor drains face the pair, so the x1 risers
end at the top of the load row instead of crossing it and its gate channel
(43 um of riser against 52 and 58 um). The Md chains need no wire for their
inner nodes, which took their four tracks out of the channel between each
pair and its resistor row.

The core gain of the gain core configuration is 23.34 dB at ss_1v08_m20c,
against 23.29 dB before. Bench trimmed on this core gives, at nominal
mismatch (``signoff sim signoff/rxamp.toml trimmed --corner CORNER
--samples 0``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Bandwidth (MHz)
     - Drift (%)
     - Peaking (dB)
   * - tt_1v20_27c
     - 21.18
     - 907.7
     - 1.96
     - 0.29
   * - ss_1v08_m20c
     - 20.34
     - 933.7
     - 0.16
     - 0.71
   * - ff_1v08_85c
     - 20.39
     - 970.0
     - 0.41
     - 0.08

The tt row comes from the sim that ``make wiring`` runs. The planted LVS
fault patch was regenerated for the new line numbers. It still leaves every
strap of drain fingers with Via1 on its last strip only, which now opens
three of the four drain strips of each comb, and LVS still catches it.

7.15 Changes that did not help, or broke a row
----------------------------------------------

* Md drawn as the schematic writes it, one 5 um finger a unit, all four
  units of a side in one row of fingers: the extracted core reached
  981.4 MHz (ratio 0.966), but bench trimmed at tt_1v20_27c gave 1.64 dB of
  peaking against the 1.5 dB row, and the core gain rose to 23.55 dB
  (``make wiring``). Md's finger width is the main difference from the
  kept layout, so the resistor law follows it. With the two 2.5 um fingers
  a unit that the layout has drawn so far, the peaking row is met, so Md
  keeps them.
* Riser columns chosen by the length of track they add, then by their
  distance from the middle of their stubs: the g2 tracks became 3.6 um
  shorter, the bandwidth stayed at 913.1 MHz (``make wiring``), and the rule
  was dropped.
* Risers of x1, out and g2 placed before all others: their columns did not
  move, so it was not run through ``make wiring``.

7.16 Bleed-line capacitors on one side of the load rows
-------------------------------------------------------

The gate capacitors of the bleed lines (xh1cap, xh2cap) were drawn as one
device each on the n half of their load row. The devices of the gain hold
have no side and alternate between the halves by name, so the extra device
moved each sense PMOS to the half opposite its inductor gate. Both a1 and a2
nets then crossed the centre line, on channel tracks of different heights,
and the p net took the longer route. Each capacitor is now drawn as two
one-finger halves at the outer ends of its row, and the sense devices are
back beside their own inductor gates. LVS merges the halves into the
schematic's single device.

The table gives ``make wiring`` (tt_1v20_27c, 27 C, 1.2 V, code 6) and bench
trimmed on the same layout, at tt_1v20_27c without mismatch and at
ss_1v08_m20c with its 10 mismatch samples (``signoff sim
signoff/rxamp.toml trimmed --corner CORNER``). The first row is the layout
with one capacitor a stage, and the last is the one kept.

.. list-table::
   :header-rows: 1

   * - Layout
     - a1p, a1n (fF)
     - a2p, a2n (fF)
     - Extracted (MHz)
     - Ratio
     - tt bandwidth (MHz)
     - ss peaking, nominal and worst (dB)
     - ss bandwidth (MHz)
   * - one capacitor a stage
     - 22.2, 20.0
     - 16.2, 13.9
     - 940.5
     - 0.916
     - 929.7
     - 1.12, 1.39
     - 951.0
   * - halves inside the other hold devices
     - 18.1, 18.0
     - 13.0, 12.9
     - 931.6
     - 0.907
     - 920.2
     - 0.83, 1.44
     - 945.8
   * - halves at the row ends
     - 17.6, 17.7
     - 12.5, 12.5
     - 929.8
     - 0.905
     - 918.5
     - 0.80, 1.03
     - 944.3

x1p and x1n fell from 33.1 to 32.5 fF and the outputs by 0.1 to 0.2 fF. The
core gain of the gain core configuration is 23.35 dB at ss_1v08_m20c,
against 23.40 dB before. The capacitance taken off the inductor gates lowered
the peaking and the bandwidth together (section 7.10), so the typical part
lost 11 MHz. With the halves at the row ends and the sense devices crossed
over to the far half on purpose, the inductor gates were 21.7 and 19.7 fF and
15.7 and 13.7 fF, and bench trimmed gave 928.4 MHz at tt_1v20_27c. The
crossing nets take channel tracks two apart, so crossing cannot make them
equal, and that layout was dropped. The bandwidth lost at tt would come back
with more gate capacitance in the schematic (xcg1 and the stage 2 inductor
gates), at the cost of part of the peaking margin.

The worst of the mismatch samples is a poor measure of a layout change.
Magic writes the devices of the extracted core in an order that follows the
drawing, and each sample's draws are assigned in netlist order, so every new
layout draws the samples afresh. The two layouts with the halves placed
differently have nearly the same nominal peaking (0.83 and 0.80 dB) but a
worst of 1.44 and 1.03 dB. Sample 1 went from 1.39 dB before the change to
0.93 dB, and sample 9 from 0.89 to 1.44 dB.

7.17 Layout script grown by a code path per group
-------------------------------------------------

Each change of sections 7.12 to 7.16 added its own placement code for the
group it touched (pairs, interleaved load and resistor rows, halves), and the
layout script had grown to 1043 lines. The floorplan is now one table of rows.
Each row gives its device type, whether it is turned, and its groups of
instance patterns from the centre line outward. A group written by side
follows its patterns outward, with two patterns interleaved, and a pair's row
sits on the centre line between its dummy units. The other groups alternate
between the halves as before. One function draws a row and another wires the
rows, and the script is 836 lines.

The drawing did not change. The GDS of the new script was compared with that
of the previous one outside the project, flattened, with the polygons of each
layer snapped to the 5 nm grid and the labels. The table lists the netlists
compared, and every one gave the same polygons and labels, with the same cells
in the same order.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Polygons
   * - gain core of this release
     - 12763
   * - Mr units 5 % wider, hold tail copies 2 % wider
     - 12779
   * - pairs, tails, bleeds, loads, Md, coupling capacitors and bias resistors resized
     - 12747
   * - an added wire-load element
     - 12763
   * - Mr units 4 % wider, hold tail copies 1 % wider
     - 12775
   * - the added-devices test netlist
     - 12127

``signoff run signoff/gain_core.toml`` gives SIGNOFF PASS with no DRC error,
an LVS match, the planted LVS fault caught and a core gain of 23.242 dB at
ss_1v08_m20c. Its extracted netlist is byte for byte the one of the previous
script. ``make wiring`` (its steps run one by one on two cores) gives the same
figures with both scripts: x1p and x1n 32.52 and 32.44 fF, outp and outn 16.61
and 16.27 fF, and 1049.7 MHz for the schematic against 948.7 MHz for the
extracted core at tt_1v20_27c, code 6, a ratio of 0.904. The planted LVS fault
patch still applies, two lines above the position that it records.

8 Benches
=========

8.1 Headroom bench on the extracted core
----------------------------------------

Bench headroom named the devices that work in triode by design (Mr and the
lower unit of each Md chain) by their schematic instance names. The extracted
core's devices are renumbered, so the lower Md units were judged and gave
-104.5 mV at ff_1v32_85c. They are found by their nets now: a MOS of the gain
core gated from an Md gate node with neither channel end on that node. The
same run then gives -52.7 mV, on the replica pair.


8.2 Operating point of the model's block run
--------------------------------------------

After the pairs were redrawn, bench model at ff_1v08_85c stopped in its block
run at -20 C and code 0: the operating point failed on the followers'
isolbox diodes, with gmin and source stepping and the transient start
(CI run). More iterations, more stepping and gear integration did not help. A
shunt of 1 Tohm from every node to ground (``.option rshunt``) in that deck
lets it converge, and bench model at tt_1v20_27c gives the same figures to
the third decimal (6.00 % and 3.89 %) with and without it
(``signoff sim signoff/rxamp.toml model --corner CORNER --samples 0``).

8.3 Operating point of a trimmed sample
---------------------------------------

With the devices of note 5.30 added, the mismatch draws moved, and in the CI
run bench trimmed stopped at ff_1v32_85c, sample 5, in its 85 C run: the
operating point failed on the followers' isolbox diodes, as the model's
block run had (note 8.2), and the peaking row had no value there. The small
signal deck of ``rxamp.acbench`` now carries the same 1 Tohm shunt. The
sample then gives 22.70 dB, 999.6 MHz and no peaking at 85 C, and bench
trimmed gives the same nominal figures at all four corners as the CI run
without the shunt (``signoff sim signoff/rxamp.toml trimmed``).

8.4 Series chains in the headroom bench
---------------------------------------

With the vbn diode and its copy drawn as chains of two units (note 12.13),
bench headroom judged each chain's lower unit, which works in triode as a
part of one long device, and gave -114.1 mV at ff_1v32_85c (XDBN_2, 37 mV
VDS) and -95.2, -78.4 and -113.4 mV at the other corners. The bench now
names such a unit by its nets, in any block: a MOS with one channel end on
its bulk net whose other channel end meets only the channel end of one more
MOS of the same model and gate, whose far end is off the rail. The upper
unit of each chain is judged. On the netlists of that run the rule names
XDBN_2, XDBN_4 and the two lower copy units, and the least judged margins
are those before the chains: 3.7, 11.8, -53.4 and -35.9 mV.

The bench now prints each device it takes as out of saturation by design,
with the reason. That list showed the level drivers' sinks (XSNK in the vcm
and vcmb drivers) excused as settle switches, because the switches' name
pattern took any block's path. The patterns now name the input coupling's,
the buffer's and the core's switches alone, and the sinks are judged: 0.46
to 0.73 V of VDS - VDsat at the four corners, so the figures above hold
(``signoff sim signoff/rxamp.toml headroom --samples 0``).

9 Rows still missed, and the attempts at them
=============================================

9.1 Bandwidth
-------------

The row asks 900 MHz at the held code over -20 to 85 C. The power row holds
the typical part to 2 mW. Up to attempt 7 the trim procedure bounded every
part's code by the power that the typical table gives for it, so every
corner's part was held near code 5. Since attempt 8 a part that draws less
than the typical part may take the codes that its own draw allows.

1. Trim on the whole bias (design review V1). Before: the code moved I_R alone
   and the bandwidth spanned 0.933 to 1.034 of code 8's; the first cut gave
   588 MHz at ss_1v08_m20c (``signoff run``, schematic). After: the code spans
   0.77 to 1.13 of code 8's (trim table, tt, schematic), but the power bound
   stops the slow part at code 6 with the table of the first bias (572 MHz at
   ss_1v08_m20c) and at code 5 with the table of the finished bias (555 MHz),
   ``signoff sim signoff/rxamp.toml trimmed``, extracted core.
2. Bandwidth per current in the core (notes 6.3 and 6.5): Md in two chains of
   two on the outputs instead of six series units (13 % of bandwidth back) and
   MIM neutralization instead of MOS (6 % back), ``make blocks``. The macro
   gives 1014 MHz at tt and code 8 on the schematic (trim table).
3. Wiring of the drawn core (notes 7.5 to 7.8): 334 MHz, then 591 MHz, then
   740 MHz at tt and code 8 on the extracted core, against 879 MHz on the
   schematic in the same run (``signoff sim signoff/rxamp.toml trimmed
   --corner tt_1v20_27c``).

After the model was built, its trim table (``make trim-table``, fitted at tt,
extracted) puts code 15 at 1.16 times code 8's bandwidth for 2.14 mA
(2.57 mW at 1.2 V), and bench model at tt gives 922 MHz on the transistors at
code 15 and 27 C.

4. The output buffer's current given to the core's code (after the model
   work). The follower sinks went from 15 to 10 fingers of the vbn diode
   (150 to 100 uA a side), which lowers the supply by 0.101 mA at tt, 27 C,
   1.2 V (operating point, codes 5 and 7), so the power bound lets the trim
   reach code 7 instead of 5. The production trim and the held code of
   bench trimmed were replayed on the nominal part (no mismatch, extracted
   core) through ``rxamp.acbench`` with the table's supply lowered by the
   same 0.101 mA. As built, code 5: 729.8 MHz at tt, 554.8 MHz at
   ss_1v08_m20c and 795.3 MHz at ff_1v08_85c (the pending figures again).
   With the smaller sinks, code 7: 747.2, 571.8 and 809.2 MHz, 1.8 to 3.1 %
   more; the follower's lower gm took 2.9 % of the bandwidth at code 8
   (804.4 to 780.8 MHz at tt) from the 5.9 % that the two codes gave. The
   gain rose about 0.3 dB. Taken back: the slow part stays 36 % short of
   900 MHz, and the follower would drive the mixer load with two thirds of
   its current.

Out of reach as the plan stands: from code 8 to code 15 the core's current
rises 38 % and the bandwidth 13.6 % (trim table), the typical part is at its
power bound, the drawn wiring takes about 16 % and the slow part needs 57 %
more.

5. Supply current found outside the core, and the trim freed. The bias block
   went from 161.3 to 139.2 uA and the followers from 318.0 to 250.7 uA at tt
   and code 5 (notes 5.14 to 5.18), 1.834 to 1.727 mW in bench supply. The
   cuts cost 1.2 to 1.6 % of bandwidth at code 5 (the followers' gm fell,
   the core's operating point is within 0.5 %): 729.8 to 719.7 MHz at tt,
   555 to 546.7 MHz at ss_1v08_m20c, 912 to 900.6 MHz at ff_1v32_85c and
   795 to 782.7 MHz at ff_1v08_85c, while the gain rose 0.06 to 0.08 dB and
   the drift 0.5 to 0.8 points. A trim bounded by the cold peaking only,
   with a target of 0.97 GHz, was then run (not kept). Bench
   trimmed then gives code 15 at tt and ss and code 10 at both ff corners:
   881.5, 686.5, 1007.1 and 878.2 MHz, gain at least 22.15, 22.89, 21.62 and
   20.89 dB (``signoff sim signoff/rxamp.toml trimmed --corner CORNER
   --samples 0``, extracted core). The typical part draws 2.14 mA at code 15
   in the present trim table, less the 89 uA of the cuts, so the power row
   needs the core's current at code 15 to fall or the table to move after the
   core changes. The cold end loses 1.9 to 3.3 % against 27 C at the trimmed
   code on the present core, more than the 0.4 to 1.4 % that the target
   allows for. The cuts are kept and the power bound of the trim stays,
   because the freed trim puts the typical part above 2 mW.
6. Gain hold (section 12). Each stage's bleed is set by a current loop, so
   the slow and cold part no longer carries 4 dB more gain than the fast and
   hot one. With the redrawn core (notes 7.9 to 7.11) and the cuts of
   attempt 5, bench trimmed at code 5 gives the figures of the README's
   table (CI run). The least bandwidth over the corners rose from 555 MHz
   to 673 MHz (ss_1v08_m20c, CI run), but at ff_1v32_85c it fell from 912 to
   835 MHz, because the held share falls as the supply rises (section
   12.3). The gain spread over the four corners at code 5 went from 1.77 dB
   (20.45 to 22.22 dB, the lowest over temperature) to 1.97 dB (20.76 to
   22.73 dB). Over every temperature it spans 20.76 to 23.64 dB at the four
   corners and 20.76 to 22.33 dB (1.57 dB) at 1.08 and 1.2 V.

7. Shorter bleeds. The bleed PMOS of both stages went from L 0.5 um to 0.2 um
   at the same W/L (11.54 to 4.62 um and 7.69 to 3.08 um a unit, the loops'
   bleed masters with them), because the bleeds' drain junction was a large
   share of each output node. Schematic at tt, code 5, 27 C: 886.8 to
   983.7 MHz for 22.19 to 21.75 dB. L 0.26 um gave 960.8 MHz and 21.93 dB,
   L 0.18 um 991.1 MHz and 21.67 dB, L 0.13 um 1024.4 MHz and 21.05 dB; below
   0.2 um the gain fell faster than a lower gain share would have given the
   same bandwidth, and the least gain (ff, 1.08 V, 85 C) came within 0.3 dB
   of the row. Bench trimmed at tt (extracted core, code 5): 751 to
   827.1 MHz; the core's gain at ss_1v08_m20c and code 8 fell from 23.69 to
   23.31 dB (gain_core.toml, limit 23.2 dB). Headroom did not move (bench
   headroom at ss_1v08_m20c and ff_1v08_85c). Schematic runs of the macro
   through ``rxamp.acbench`` (deck outside the project).
   Also run and not kept: stage 2 pair 15 and 25 % narrower with Mr2 wider
   to hold the peaking (5 to 7 % more bandwidth for 0.2 to 0.35 dB of gain,
   but the core's gain at ss_1v08_m20c would fall below 23.2 dB), one tail
   unit moved from stage 1 to stage 2 or half a unit back (1 % less
   bandwidth either way), followers at 30 and 50 um against 40 um (within
   0.5 %), and Mr at L 0.3 um (peaking 2.2 to 3.4 dB at cold).
8. Trim bounded by each part's own draw. The tester reads the supply current
   in the same set-up as the bandwidth at code 8, and the trim allows a code
   when either the typical part (the table) or this part (its current at
   code 8 scaled by the table) draws 1.9 mW or less there. The slow part,
   which draws 19 % less than the typical part at 27 C and 1.2 V (1.390
   against 1.715 mA at code 8, schematic), gets code 11 instead of 5. The
   typical part on the transistors draws 0.7 % less than the model's table
   and gets code 6 (1.8955 mW in bench supply at code 6). The fast part
   keeps code 5. Bench trimmed, extracted core: tt 827.1 to 859.5 MHz
   (code 6), ss_1v08_m20c 886.0 MHz (code 11, gain 20.26 dB at 85 C,
   peaking 0.79 dB at -20 C), ff_1v08_85c 922.3 MHz and ff_1v32_85c
   934.5 MHz (code 5). A trim bounded by the part's own draw alone (not
   kept) would hold the fast part at code 1, because it draws 23 % more
   than the typical part, and its bandwidth would fall to about 770 MHz.

9. Pairs redrawn and the peaking margin spent on stage 2. Each pair became
   one interleaved row of fingers and each Md chain one row (notes 7.12 to
   7.15), which took the extracted bandwidth at tt and code 6 from 880.0 to
   918.4 MHz (``make wiring``, ratio 0.866 to 0.904). Mr of stage 2 went from
   3.96 to 3.56 um and Mr of stage 1 from 6.48 to 6.16 um: bench trimmed gave
   899.1 MHz at tt and 923.3 MHz at ss_1v08_m20c before the pair redraw,
   but after it the slow part peaked 1.63 dB in the worst of 10 mismatch
   samples, over the 1.5 dB row. Mr of stage 1 went back, and stage 2 was
   set at 3.76 um (1.32 dB at ss, 918.8 MHz at tt, same bench). The
   bleed-line capacitors of note 12.10 then came in, first drawn on one
   half of their rows, which lengthened the p-side inductor gates: 930 MHz
   at tt and 1.39 dB of worst peaking at ss_1v08_m20c (CI run). Drawn as
   mirrored halves (note 7.16), the CI run gives 918, 944, 998 and 982 MHz
   at tt_1v20_27c, ss_1v08_m20c, ff_1v32_85c and ff_1v08_85c, so the row is
   met at every corner, with the worst peaking at 1.03 dB (ss_1v08_m20c).
   No part reaches the trim's 1.0 GHz target within 1.9 mW (927, 974 and
   990 MHz predicted for the typical, slow and fast parts).

10. Gain from outside the core, spent on bandwidth. The input coupling
    capacitors went from 31.6 to 45 um a side (about 1.5 to 3 pF, settle
    switches 1.5 times wider), which gave 0.40 dB of chain gain for 0.4 % of
    bandwidth at tt and code 6 (schematic macro, 1026.9 to 1022.8 MHz). The
    follower sinks got their own reference, vbf, a 10 uA diode at about four
    times vbn's density, so each sink is 13 um wide instead of 60 um: 1.9 %
    more bandwidth and 0.2 dB more gain at tt and code 6 for 3 uA less
    supply current (schematic). The wider hold tail copies then spend gain on
    bandwidth, but the core's own row (23.2 dB at ss_1v08_m20c and code 8,
    gain_core.toml) limits them: 4.5 % wider left the core 22.89 dB, so they
    went 2 % wider (23.24 dB). Bench trimmed, extracted core, on that design:
    the least bandwidth over temperature rose from 918.5 to 931.1 MHz at tt
    (code 6), 944.3 to 965.1 MHz at ss_1v08_m20c (code 11), 981.9 to
    995.1 MHz at ff_1v08_85c and 998.5 to 1007.6 MHz at ff_1v32_85c (code 5),
    and the least gain from 20.34 to 20.77 dB (ss_1v08_m20c, 85 C). With ten
    mismatch samples the slow part then peaked 1.76 dB (sample 5, code 10),
    over the 1.5 dB row; see attempt 11.
    Also run on the schematic and not kept: followers at L 0.2 and 0.26 um
    (0.04 dB more gain, 1 % less bandwidth at L 0.26 um), followers at 90 and
    100 uA with the code that the current frees (less bandwidth than code 6
    at 120 uA), sinks at L 0.13 um from vbn (their current fell to a
    fraction, 219 MHz), a stronger I_R term in the gain hold (1.5 and 2 times
    xh1i and xh2i with the tail copies widened to match: the gain falls 0.1
    to 0.2 dB less over temperature, but the cold peaking rises), and an
    isolbox of 6 by 6 um (3 % more bandwidth, but a follower of 40 um does
    not fit in it, so the 9 um estimate stands).
11. Peaking under mismatch. The vbf devices shift the mismatch draws of
    every device after them in the netlist, so the ten samples of bench
    trimmed are new parts. The sinks were not the cause: with 60 um sinks on
    vbf the worst was 1.61 dB, and with Mr2 5 % wider 1.62 dB, on the same
    draws (``signoff sim signoff/rxamp.toml trimmed --corner ss_1v08_m20c``). On
    the schematic at ss_1v08_m20c, code 11 and -20 C, the ten samples spread
    the peaking with a deviation of about 0.4 dB around 0.85 dB, so the
    worst of ten sits near 1.5 dB for any draw (section 12.12). Two changes
    bring the slow part's cold peaking down. The untrimmed part of the Md
    current (vbn) now follows the core multiplier's law instead of I_R's, so
    R is lower at cold and higher at heat: cold peaking 0.85 to 0.70 dB at
    ss, code 11, and the typical part's drift 3.7 to 0.6 % at code 6
    (schematic). Mr of both stages went 4 % wider (6.74 and 3.91 um), and
    the hold tail copies back to 1 % wider than before attempt 10, for
    23.27 dB in the core's row. The worst of the ten schematic samples fell
    from 1.46 to 1.09 dB (same run, code 11). Bench trimmed, extracted core:
    926.0 MHz at tt (code 6, drift 0.16 %), 954.8 MHz at ss_1v08_m20c (code
    11), 959.9 MHz at ff_1v08_85c and 972.5 MHz at ff_1v32_85c (code 5),
    least gain 20.81 dB (ss_1v08_m20c, 85 C); the worst of ten samples peaks
    1.21 dB at ss_1v08_m20c and 0.45 dB at tt.
    The input capacitors then went back to 31.6 um. At 45 um bench enable at
    ss_1v08_m20c settled in 148.25 ns at code 15, against 138.75 ns at
    31.6 um, 2 ns inside the 150 ns row. Gate bias resistors of 20 and
    13 kohm in place of 40 kohm both gave 148 ns, so the longer time
    constant of the gate bias was not the cause, and the cause was not
    traced further. The chain then keeps 20.49 dB at ss_1v08_m20c, 85 C
    (CI run).

12. Current for the typical part's next code, and the trim target. Code 7
    would give the typical part about 3.3 % more bandwidth, but it drew about
    65 uA over the 1.9 mW bound. The bias block gave up 26.7 uA (notes 5.22
    to 5.29), and the untrimmed Md branch in the core was cut to half its
    current with a 2.5 um NMOS instead of 5 um (not kept: the narrow device
    carried far less than half, and the slow part's cold peaking rose from
    0.50 to 1.02 dB on the schematic). Code 7 stays 39 uA over the bound, so
    the typical part keeps code 6. The trim target was then set from the
    trimmed runs with mismatch (datasheet, section 12): the held bandwidth
    fell to 0.926 of the predicted one at worst, so the target is 975 MHz.
    The slow and fast parts qualify at it (codes 11 and 5), and the typical
    part is stopped by the power bound at code 6, predicted 929 MHz.

9.2 Headroom
------------

The project row asks 50 mV of VDS - VDsat on every saturated device. The
least margins stand on the replica of the tail bias in the gain core, a pair
half (xrpair) above a tail slice (xrtail) under the tail gate voltage vtail,
which is about 0.45 V at ss and lower hot. The two devices share vtail, so a
size moves the margin from one to the other. Runs of ``signoff sim
signoff/rxamp.toml headroom`` with the extracted core:

1. vcm raised through the vcm replica's tail resistor (XCMTAIL, 16 um to
   20 um): tt and ss gained 32 and 24 mV, ff_1v32_85c fell from -48 to
   -69 mV on xrpair, and the gain at ff_1v08_85c fell; taken back.
2. xrpair twice as wide (3.84 um to 7.68 um): tt from 1.7 to 22.0 mV (then
   limited by the stage 2 tail), ff_1v32_85c from -55.6 to -81.8 mV; taken
   back.
3. xrpair half as wide (1.92 um): tt from 1.7 to -41.9 mV, ss from 0.4 to
   -36.7 mV, ff_1v32_85c from -55.6 to -51.3 mV, now on xrtail; taken back.

At ff_1v32_85c both narrow and wide replicas leave one of the two devices
about 50 mV short: vtail does not hold two saturated devices with 50 mV each.
Closing the row needs another replica (the pair's drain lifted above vtail by
a follower in the loop), which changes the drawn core.

4. The replica pair's drain lifted above vtail by an rppd level shift
   (0.5 um by 150 um from the replica pair's drain to vtail, carrying the
   current of a 1/0.26 diode sink on vtail, the replica tail at 9.69 um so
   that the tail current at tt and code 5 is unchanged), schematic core
   (``signoff sim signoff/rxamp.toml headroom --schematic``): tt from -0.65 to
   14.67 mV, ss_1v08_m20c from -1.22 to -1.32 mV, ff_1v32_85c from -48.91 to
   -17.79 mV and ff_1v08_85c from -32.19 to -21.54 mV. The replica devices
   then clear 50 mV except xrtail at ff_1v08_85c (2.8 mV), and the least
   margins move to the real tails at tt and ss (tail 2 needs about 35 and
   51 mV more) and to the bias block's DAC reference diodes at ff. The shift
   also changed the core current law, so the worst peaking of 10 samples at
   tt rose from 1.27 to 1.54 dB (bench trimmed, schematic). Taken back; the
   layout was not changed. A divider of two 77 um rppd cleared xrpair too but
   moved the tail current by -5.7 % at ss. An NMOS follower was not tried
   because its VGS would put the reference's drain near 0.9 V at ss, 1.08 V.

The bench lists the extracted core's devices by number. In its run on the
design before attempt 5 the least margins at ff are x79 and x271 (the two
fingers of xrpair, gate on vcm, drain on vtail) and at tt and ss x231 and
x273 (xrtail), then the tail units. At code 5 the gain hold's tail copies keep 14.7 to
38.6 mV, as the tails do, and their cascodes at least 72.5 mV.

5. I_R DAC at 16 times the density (note 5.20), taken back. Bench headroom
   (``signoff sim signoff/rxamp.toml headroom --corner CORNER --samples 0``,
   extracted core) is unchanged at 1.32, 2.83, -53.44 and -35.99 mV at tt_1v20_27c,
   ss_1v08_m20c, ff_1v32_85c and ff_1v08_85c, since the replica binds, and
   the I_R DAC leaves the list of devices under 20 mV. The other benches,
   same command at the corners named, against the design before the change
   run the same way: bench trimmed
   21.09 dB and 830.4 MHz at tt_1v20_27c, 20.40 dB and 733.8 MHz at
   ss_1v08_m20c (20.40 dB and 733.4 MHz before) and 20.25 dB and 926.2 MHz
   at ff_1v08_85c (20.29 dB and 922.3 MHz before), bench supply 1.8138 mW at
   tt_1v20_27c, bench startup 7.55 uA and bench function 21.73 dB at their
   corners (ss_1v08_m20c, tt_1v20_27c). Bench enable gives 123.25 ns at
   tt_1v20_27c, 128.5 ns at ss_1v08_m20c (138.25 ns before), 108.25 ns at
   ff_1v32_85c (103.25 ns before) and 127.75 ns at ff_1v08_85c (103.25 ns
   before), where code
   15 settles near the edge of the 1 dB band (19.70 dB final) and codes 8
   and 0 settle 9 ns sooner than before. Bench stability at ss_1v08_m20c
   gives 43.83 deg against 43.75 deg before, on the stage 1 gain hold at
   code 0, so that row is missed there with and without the change. The
   settle time at code 15 rose by 15.75 ns at tt_1v20_27c (107.5 ns before)
   and 25.5 ns at ff_1v08_85c for no change in the row, so the DAC went back
   to its former sizes.
6. The replica pair's drain lifted by an rppd, with vcm raised and the
   gain hold's diodes lengthened, on the schematic core. xref_1 and xref_2
   feed a node of their own on xrpair's drain, an rppd of 0.5 um by 190 um
   joins it to vtail, and a diode-connected tail copy of 0.9u/0.26u sinks
   about 1.5 uA (tt) from vtail, so the shift follows the tail current and is
   largest at ff. xrtail is 9.6 um, which keeps the tail current at tt and
   code 5 within 3 %. XCMTAIL goes from 16 to 23 um (vcm 66 mV higher at
   tt). The raised vcm left the stage 1 hold's cascode xh1tc about 4 mV at
   ff_1v32_85c, and xh1d, xh1m, xh2d and xh2m at 2 um length lift hs1 and
   hs2 by 0.06 to 0.13 V. Operating points at code 5 (deck run outside the
   project, schematic core, the bias.sp of attempt 5): tt 72.3 mV
   (xrtail), ss 51.6 mV (stage 2 tail), ff_1v32_85c 36.4 mV (xrpair) and
   ff_1v08_85c 45.7 mV (xrpair) on the core, with the core DAC (note 5.21)
   and the I_R DAC diode (23.3 to 27.6 mV) the least margins at ff. At
   ss_1v08_m20c and code 15 the stage 2 pair binds at 28.4 mV: vcm and
   the tails rise with the code, and the stage 2 output stands only 0.35 V
   above vss there, which the pair and the tail need with 50 mV each to
   within 3 mV. Not kept, because the layout script of the gain core places
   a tail-bias device only by the names xrpair, xrtail and xpdt, so the core
   with the added rppd and diode cannot be drawn until its groups take them. Bench trimmed, enable and stability
   were not run on it.

At ff the replica cannot keep 50 mV on both of its devices without a shift
(attempts 1 to 4), at ss and code 15 the stage 2 stack is 3 mV short of
100 mV of margin in all, and the core DAC needs a higher vbp that the settle
window does not allow today (note 5.21).

10 Crossings
============

``python3 -m rxamp.crossings`` (outside CI, schematic core, trim table of the
finished bias) trims each part at 27 C and 1.2 V on its own process and
passives, then runs at the crossing's supply and temperature the small-signal
chain at the held code, bench startup after a slow ramp, bench stability and
bench headroom at the held code:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain (dB)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Bias (uA)
     - Margin (deg)
     - Headroom (mV)
   * - ss, wcs, 1.32 V, -20 C
     - 5
     - 25.02
     - 858
     - 0.99
     - 8.7
     - 67.1
     - 15.4 (xrtail)
   * - ss, wcs, 1.32 V, 85 C
     - 5
     - 23.27
     - 878
     - 0.34
     - 10.0
     - 69.1
     - 4.4 (xrtail)
   * - ff, bcs, 1.08 V, -20 C
     - 3
     - 22.51
     - 934
     - 0.07
     - 11.9
     - 65.9
     - -6.7 (xrtail)
   * - ff, bcs, 1.08 V, 85 C
     - 3
     - 20.68
     - 989
     - 0.00
     - 13.5
     - 67.7
     - -32.2 (xrpair)
   * - ss, bcs, 1.08 V, -20 C
     - 5
     - 24.82
     - 828
     - 0.16
     - 10.1
     - 63.6
     - 0.9 (stage 2 tail)
   * - ss, bcs, 1.08 V, 85 C
     - 5
     - 22.54
     - 873
     - 0.00
     - 11.7
     - 68.2
     - -41.4 (vcmb driver pull-up)
   * - ff, wcs, 1.32 V, -20 C
     - 5
     - 23.15
     - 990
     - 0.71
     - 10.1
     - 67.0
     - 9.6 (xrtail)
   * - ff, wcs, 1.32 V, 85 C
     - 5
     - 21.79
     - 1028
     - 0.33
     - 11.3
     - 70.2
     - -52.4 (xrpair)

Every block works at every crossing: the bias starts above its 5 uA row, the
level drivers keep more than 63 degrees, the gain stays above 20 dB and the
peaking below 1.5 dB. Bandwidth and headroom miss there as at the corners
(rows pending). Only the two ff crossings at 1.08 V with bcs passives qualify
their code, because the power bound holds the others at code 5. One finding
is new: at ss with bcs passives, 1.08 V and 85 C the vcmb driver's 20 uA
pull-up (note 5.10) has 41 mV less VSD than its VDsat, since vcmb sits near
0.88 V; it is listed under the headroom row.

10.1 Crossings with the gain hold
---------------------------------

The same run on the held design (gain hold in both stages, schematic core,
the committed trim table, which holds every part at code 5) gave the figures
below. Each block still works at every crossing. The gain at ss, bcs,
1.08 V, 85 C is 20.03 dB, 0.03 dB above the gain row, and the stage 1 tail
copy's cascode (xh1tc) runs 60 mV short of saturation at ff, 1.32 V, 85 C,
because the sense node sits low there. Both are listed with the headroom
row and the gain hold's supply term (section 12.3) rather than kept as rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain (dB)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Bias (uA)
     - Margin (deg)
     - Headroom (mV)
   * - ss, wcs, 1.32 V, -20 C
     - 5
     - 23.63
     - 876
     - 0.39
     - 8.7
     - 67.4
     - 15.4 (xrtail)
   * - ss, wcs, 1.32 V, 85 C
     - 5
     - 23.09
     - 809
     - 0.00
     - 10.0
     - 69.3
     - 4.4 (xrtail)
   * - ff, bcs, 1.08 V, -20 C
     - 5
     - 21.67
     - 987
     - 0.00
     - 11.9
     - 66.2
     - -2.3 (xrtail)
   * - ff, bcs, 1.08 V, 85 C
     - 5
     - 20.89
     - 951
     - 0.00
     - 13.5
     - 67.9
     - -37.5 (xh1tc)
   * - ss, bcs, 1.08 V, -20 C
     - 5
     - 20.98
     - 1024
     - 0.39
     - 10.1
     - 64.0
     - 1.0 (xrtail)
   * - ss, bcs, 1.08 V, 85 C
     - 5
     - 20.03
     - 981
     - 0.00
     - 11.7
     - 68.5
     - -41.4 (xsup)
   * - ff, wcs, 1.32 V, -20 C
     - 5
     - 24.49
     - 810
     - 0.00
     - 10.1
     - 67.3
     - 9.6 (xrtail)
   * - ff, wcs, 1.32 V, 85 C
     - 5
     - 24.14
     - 758
     - 0.00
     - 11.3
     - 69.1
     - -59.6 (xh1tc)


10.2 Crossings after the redraw
------------------------------

The same run on the design with the shorter bleeds, the narrower Mr of stage 2,
the bleed-line capacitors and the trim bounded by each part's own draw
(schematic core, the committed trim table; run again after the last trim
table of this release, with the same figures) gave the figures below. Each block
still works at every crossing. The gain at ss, bcs, 1.08 V, 85 C is
19.89 dB at code 4, 0.11 dB under the gain row (schematic core; the extracted
core has run 0.05 to 0.1 dB lower at the corners). Its cause was not traced.
The case is listed in the pending list rather than mended, because a larger
gain share at every corner would take about 2 % of bandwidth from the
typical part, whose margin over the row is 2 % (section 9.1). The headroom
misses are those of the headroom row. The parts at ff with wcs passives get
code 7 and do not qualify for 1.0 GHz within the power bound, and keep 961
and 970 MHz at the held code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain (dB)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Bias (uA)
     - Margin (deg)
     - Headroom (mV)
   * - ss, wcs, 1.32 V, -20 C
     - 9
     - 23.58
     - 1054
     - 0.53
     - 8.7
     - 51.2
     - 27.0 (xrtail)
   * - ss, wcs, 1.32 V, 85 C
     - 9
     - 22.60
     - 1023
     - 0.04
     - 10.0
     - 53.3
     - 17.2 (xrtail)
   * - ff, bcs, 1.08 V, -20 C
     - 4
     - 21.36
     - 1033
     - 0.00
     - 11.9
     - 47.7
     - -3.7 (xrtail)
   * - ff, bcs, 1.08 V, 85 C
     - 4
     - 20.42
     - 1030
     - 0.00
     - 13.6
     - 49.2
     - -34.1 (xrpair)
   * - ss, bcs, 1.08 V, -20 C
     - 4
     - 20.94
     - 1046
     - 0.48
     - 10.1
     - 46.3
     - 3.5 (xrtail)
   * - ss, bcs, 1.08 V, 85 C
     - 4
     - 19.89
     - 1024
     - 0.00
     - 11.8
     - 49.7
     - -30.4 (vcmb driver pull-up)
   * - ff, wcs, 1.32 V, -20 C
     - 7
     - 23.84
     - 970
     - 0.00
     - 10.1
     - 51.8
     - 14.8 (xrtail)
   * - ff, wcs, 1.32 V, 85 C
     - 7
     - 23.06
     - 961
     - 0.00
     - 11.3
     - 52.1
     - -56.1 (xrpair)

10.3 Crossings of the previous release
--------------------------------------

The same run (``python3 -m rxamp.crossings --jobs 2``, schematic core, the
committed trim table and the 975 MHz target) on the design with the vbf
sinks, the core-law vbn, the wider Mr, the bias cuts and the bleed window
replicas gave the figures below. It was not repeated after the vbn diode and
its copy became chains (section 12.13). Each block works at every crossing and every
part qualifies for the target. The gain at ss, bcs, 1.08 V, 85 C is
20.06 dB, so it meets the gain row, but it stands under the 20.4 dB that
the corners keep. The headroom misses are those of the headroom row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain (dB)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Bias (uA)
     - Margin (deg)
     - Headroom (mV)
   * - ss, wcs, 1.32 V, -20 C
     - 7
     - 23.61
     - 1005
     - 0.31
     - 8.7
     - 51.2
     - 23.3 (xrtail)
   * - ss, wcs, 1.32 V, 85 C
     - 7
     - 22.75
     - 984
     - 0.10
     - 10.0
     - 53.3
     - 12.4 (xrtail)
   * - ff, bcs, 1.08 V, -20 C
     - 3
     - 21.48
     - 974
     - 0.00
     - 11.9
     - 47.6
     - -6.0 (xrtail)
   * - ff, bcs, 1.08 V, 85 C
     - 3
     - 20.62
     - 994
     - 0.00
     - 13.6
     - 48.9
     - -32.2 (xrpair)
   * - ss, bcs, 1.08 V, -20 C
     - 3
     - 21.01
     - 1011
     - 0.19
     - 10.1
     - 46.2
     - 1.8 (xrtail)
   * - ss, bcs, 1.08 V, 85 C
     - 3
     - 20.06
     - 1003
     - 0.02
     - 11.8
     - 49.3
     - -30.4 (vcmb driver pull-up)
   * - ff, wcs, 1.32 V, -20 C
     - 8
     - 23.94
     - 986
     - 0.00
     - 10.1
     - 47.3
     - 17.1 (xrtail)
   * - ff, wcs, 1.32 V, 85 C
     - 8
     - 23.11
     - 1004
     - 0.00
     - 11.3
     - 47.4
     - -58.0 (xrpair)

10.4 Passives crossings, extracted
----------------------------------

Run on the extracted core, two crossings missed a row that the schematic
core met: the ff part with wcs passives missed the bandwidth row and the ss
part with bcs passives the gain row. ``signoff/rxamp_crossings.toml`` keeps
both as rows in CI. Each part is trimmed as in production at 27 C and 1.2 V
on its own process and passives, and bench trimmed judges gain, bandwidth and
drift at the held code at 1.08, 1.2 and 1.32 V over -20 to 85 C, extracted.
On the design before the fixes below (``signoff run
signoff/rxamp_crossings.toml``) it gave the least figures over temperature
below.

.. list-table::
   :header-rows: 1

   * - Part
     - Code
     - Gain at 1.08, 1.2, 1.32 V (dB)
     - Bandwidth at 1.08, 1.2, 1.32 V (MHz)
   * - ff, wcs
     - 8
     - 21.18, 22.18, 23.11
     - 873.7, 885.5, 893.0
   * - ss, bcs
     - 6
     - 19.93, 21.22, 22.17
     - 985.7, 1003.1, 1013.5

The ff part with wcs passives draws 1.337 mA at code 8, 1.08 V and -20 C and
keeps 873.7 MHz there. With typical resistors it draws 1.520 mA and keeps
949.9 MHz, and typical MIM alone gives 879.8 MHz. The high rppd lowers the
current of both multipliers, which the trim corrects on its own, but at
code 8 the part draws 1.897 mW at 27 C and 1.2 V, and the trim's 1.9 mW bound
held it there, although the power row judges the typical part only.

The ss part with bcs passives keeps its least gain at 1.08 V and 85 C, the
end of the range where the hold's share is lowest (section 12.3). The low
MIM corner takes more on top of that, through the capacitive dividers and
the neutralization. With each group of MIM of that part scaled to its wcs
value (code 6, 1.08 V, 85 C) the gain rose 0.15 dB for the input coupling,
0.14 dB for the neutralization, 0.12 dB for the interstage coupling,
0.05 dB for the buffer coupling and 0.01 dB for the AI gate capacitors, and
0.44 dB for the whole capacitor corner. These runs, and those of attempt 1,
are ``rxamp.acbench`` decks on the netlist of the sign-off run, made outside
the project.

1. Power bound at the power row's 2.0 mW (not kept). The ff part with wcs
   passives gets code 9 and keeps 899.9 MHz at 1.08 V and -20 C, still under
   the row, and the typical part moves to code 7 at 1.943 mW (trim table).
   No bound on power alone can free that part and keep the typical part
   within the power row, because the part needs code 10 (924.2 MHz, 2.045 mW)
   while the nominal typical part draws 2.023 mW at code 8.
2. Power bound dropped below the bandwidth row (kept). When every code within
   the power and peaking bounds is predicted under 900 MHz, the trim drops the
   power bound and keeps the peaking bound. The typical part is predicted at
   920 MHz at code 6 (CI run) and keeps that code. The ff part with wcs
   passives gets code 11, at 2.118 mW at 27 C and 1.2 V. Under mismatch the
   rule trades power for bandwidth on the typical process (datasheet, section
   12). In 100 samples of bench trimmed at tt_1v20_27c (``signoff sim
   signoff/rxamp.toml trimmed --corner tt_1v20_27c --samples 100``, outside
   CI) the parts over 2 mW at their code went from 5 to 27 and those under
   900 MHz from 30 (down to 817.4 MHz) to 9 (down to 879.6 MHz), against the
   same run on the design before these changes. The power row judges the
   nominal typical part, whose code does not change.
3. Input capacitors from 31.6 to 38.7 um, 2.2 pF (kept). Their bottom plate
   faces the source, so the core's bandwidth does not carry it. The ss part
   with bcs passives then keeps 20.21 dB at 1.08 V and 85 C, the typical part
   loses 0.2 % of bandwidth (917.4 MHz at -20 C, bench trimmed) and bench
   enable at ss_1v08_m20c gives 120.00 ns against 119.75 ns.

With both fixes the rows hold (CI run). The ff part with wcs passives keeps
at least 947.2 MHz (1.08 V, -20 C) and 21.31 dB, and the ss part with bcs
passives at least 20.21 dB (1.08 V, 85 C) and 982.7 MHz. The nominal parts
of the four corners keep their codes.

``python3 -m rxamp.crossings --jobs 4 --cells CELLS``, with CELLS the cell
netlist (extracted core) of a run of ``signoff/rxamp_crossings.toml`` on this
design, gave the figures below. The device names are those of the
schematic, whose fingers the extracted core numbers apart.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain (dB)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Bias (uA)
     - Margin (deg)
     - Headroom (mV)
   * - ss, wcs, 1.32 V, -20 C
     - 11
     - 24.02
     - 979
     - 0.26
     - 8.7
     - 51.2
     - 30.7 (xrtail)
   * - ss, wcs, 1.32 V, 85 C
     - 11
     - 22.96
     - 982
     - 0.24
     - 10.0
     - 53.4
     - 21.7 (xrtail)
   * - ff, bcs, 1.08 V, -20 C
     - 5
     - 21.87
     - 954
     - 0.00
     - 11.9
     - 47.6
     - -1.5 (xrtail)
   * - ff, bcs, 1.08 V, 85 C
     - 5
     - 20.83
     - 991
     - 0.00
     - 13.6
     - 49.0
     - -35.9 (xrpair)
   * - ss, bcs, 1.08 V, -20 C
     - 6
     - 21.45
     - 983
     - 0.14
     - 10.1
     - 46.2
     - 6.8 (xrtail)
   * - ss, bcs, 1.08 V, 85 C
     - 6
     - 20.21
     - 1006
     - 0.14
     - 11.8
     - 49.4
     - -30.4 (vcmb driver pull-up)
   * - ff, wcs, 1.32 V, -20 C
     - 11
     - 24.18
     - 972
     - 0.00
     - 10.1
     - 48.9
     - 23.6 (xrtail)
   * - ff, wcs, 1.32 V, 85 C
     - 11
     - 23.15
     - 1005
     - 0.05
     - 11.3
     - 48.8
     - -63.9 (xrpair)

Every block works at every crossing, and each part meets the gain, bandwidth
and peaking rows at its held code. The headroom misses are those of the
headroom row. At ff, wcs, 1.32 V and 85 C the replica pair keeps -63.9 mV at
code 11 against -58.0 mV at code 8 (same netlist, bench headroom's operating
point), so the freed code costs that crossing 6 mV. The headroom row itself,
judged at the four corners, is unchanged, because their parts keep their
codes.

11 Model
========

The Verilog-A model (model/rxamp.va) is fitted at each corner by bench model
from block runs of the assembled macro: each block's transfer between its own
ports, with its real source and load, and the operating point of the core's
devices, found by their nets so that the extracted core is fitted the same way.
Every quantity follows Q s(code)^a exp(b1 dT + b2 dT^2), with s the trim
scale, and the gyrator resistor the law of the design, R = U_T / (kr I_Md).

11.1 Stage fit without the bridge across Mr
-------------------------------------------

The first stage fit took the four coefficients of a free second-order fit of
each stage and split them into gm, gmp, cl and cg with R and go from the
operating point. For stage 2, whose inductor gate carries no added
capacitance, the split left no room for cg (a1 - a2 / tau near zero), and the
fit returned an inductor gm three times the operating point's (1.39 against
0.43 mS at tt and code 8), or cl near 1e-5 F once the search was held to
positive values. Mr's gate and channel capacitance (to vrg, which follows the
output through Md) and the inductor's Cgd bridge R from the output to the
inductor gate, and in stage 2 they are comparable to cg. The model has that
bridge (cax), and the fit now takes R, gmp and go from the operating point and
searches cg and cax, with gm and cl linear. At tt, code 8 and 27 C it gives
219 fF, 35 fF and 5.7 fF (stage 1) and 151 fF, 22 fF and 0.7 fF (stage 2), with
an RMS error of 0.9 and 2.1 % from 10 MHz to 3 GHz.

11.2 A mis-sized Md hardly moves the bandwidth agreement
--------------------------------------------------------

The bandwidth of the core moves little with R: a resistor law 17 % off at
-20 C and code 0 moved the model's bandwidth by 2.6 %. With stage 1's Md at
0.5 um instead of 5 um (schematic, tt, a scratch fit outside the project) the
model still agreed within 4.7 %, and with its length at 2 um instead of 0.4 um
(extracted, ``signoff sim signoff/rxamp.toml model --corner tt_1v20_27c`` on a
patched copy) within 6.7 %, while its resistor law missed Mr's resistance by
48.6 %. Bench model therefore prints the law's largest error against Mr in the
block runs as well, and the project row model_resistor bounds it at 10 %; the
healthy design gives 6.2 to 8.0 % at the four corners. The planted fault
fault_md_model is the 2 um length.

Widths of 0.5 and 1 um for Md could not be drawn by layout/gain_core.py: the
extracted netlist of the 0.5 um core lost its net names and LVS of the 1 um
core failed (``signoff run signoff/gain_core.toml --only lvs`` on a patched
copy). The drawing script handles Md units of 5 um only as they stand, which
is recorded here as a limit of the script.

11.3 Compression of the model
-----------------------------

The model limits each pair's differential current to its tail current
(tanh), but Mr's conductance, which changes by e for every U_T of swing on
its channel, is linear in it. Its input 1 dB compression point is therefore
higher than the transistors', and the datasheet quotes the transistor
sweep.

12 Gain hold
============

Each stage's bleed is now set by a current loop (gain_core.sp, section gain
hold). Two sense PMOS on the inductor gates copy 0.175 (stage 1) and 0.26
(stage 2) of the AI devices, a tail copy cascoded from vcm takes a share of
the tail current back, a copy of I_R adds a temperature term, and the rest
runs in a diode mirrored into the bleeds. Schematic runs of the macro below
are ``rxamp.acbench`` decks with the schematic core, run outside the project
(not kept); extracted runs are ``signoff sim signoff/rxamp.toml BENCH
--corner CORNER``.

12.1 Share of the first loop
----------------------------

With the share set only by the sense ratio and the tail copy, the chain at
code 5 gave 22.62 dB at ss, 1.08 V, -20 C, 23.62 dB at tt, -20 C and
22.01 dB at ff, 1.08 V, 85 C (schematic), against 24.87, 23.45 and 20.86 dB
as built. The gain then fell 1.5 dB from -20 to 85 C at ss, code 15,
because the pair's gm/ID falls with heat while the loop held the inductor
current. A copy of I_R (12 um by 2 um from vtp, rising about 44 % over the
range against 12 % for the tails) now feeds the sense node, so the share
falls as the temperature rises. At ss, code 15 that took the span over
temperature from 1.5 to 0.9 dB.

12.2 Peaking at slow and cold
-----------------------------

With the share held, g_mp at ss, -20 C rose while R stayed set by I_R, and
the nominal peaking reached 1.68 dB at code 15 and 1.39 dB at code 5
(schematic). Mr of both stages is 20 % wider, which gave 0.65 dB at code 15
and 0.85 dB at code 5 at the final share. Each 15 % of Mr width cost about
5 % of bandwidth at ss and tt. At a share about 10 % above the final one,
bench trimmed at ss_1v08_m20c with 10 mismatch samples gave 0.85 dB nominal
and 1.24 dB in the worst sample (sample 1) at code 5, extracted, against
0.58 dB before the hold, and a bandwidth spread of 587 to 722 MHz. The sense
devices are small, so the share carries their mismatch. At the final share
the CI run gives 0.64 dB nominal (-20 C) and 0.90 dB in the worst sample
(sample 9) at ss_1v08_m20c.

12.3 Sense drain level and the supply
-------------------------------------

The sense drains sit at the diode's VGS (0.30 to 0.41 V) while the AI
devices sit at their own VSG below vdd. At 1.32 V the sense devices see about
0.3 V more VSD than the AI devices, copy more of their current, and the loop
cuts the inductor current. The chain gain at ff, 85 C, code 5 rose 2.1 dB from
1.08 to 1.32 V (schematic), against 1.4 dB with an ideal hold. Three
repairs were tried and none was kept:

1. An NMOS cascode on each sense drain, gated from that side's Md gate line.
   The diode below it sat lower than the cascode's source, so the cascode
   ran in triode, and at ss, code 15 the loop found a second operating
   point with both outputs near 0.19 V and the inductors at 159 uA.
2. A PMOS cascode gated from the bleed line vb1. The loop started with vb1
   high, the cascode off and the sense current blocked, and stayed there at
   every corner but ff, 85 C: the chain gain was 10 to 17 dB.
3. Sense devices at 0.26 um and 0.5 um length (same W/L). The supply step
   fell from 2.1 to 1.7 and 1.6 dB, but the copy ratio moved with process
   and the ss gain at code 5 rose to 26.8 and 29.5 dB.

A supply term from an rppd into a mirrored sink on the sense node was also
run. 52 kohm took 0.64 dB off the supply step for 14 uA a stage, and the
whole step needs about three times that. It was not kept. The repair that
remains is a sense drain held at the output level by the loop's own
amplifier, as in a replica comparison of the output level.

With the shorter bleeds (section 9.1, attempt 7) the step at tt and code 6 is
2.0 dB from 1.08 to 1.32 V at 85 C (20.13 to 22.15 dB, schematic). A sink on
each sense node that grows with the supply was run next: an rppd of 40 kohm
from vdd into a PMOS gated from vcm, whose drain current is mirrored 1:1 onto
hs1 and hs2, with the tail copies narrowed to keep the share. It cut the
step to 1.3 dB for about 2 uA a stage, but the sink at 1.08 V ran from
0.36 uA at ss to 1.77 uA at ff, because the PMOS's VSG sets where it starts.
A full repair would lower the fast part's gain at 1.08 V, the corner where the
gain is least, so it was not kept (schematic macro through ``rxamp.acbench``,
deck outside the project).

12.4 Bleed gates slewing after enable
-------------------------------------

In power-down the bleed gates are held at vdd. After enable the loop alone
pulled 0.85 pF of stage 1 bleed gate down with a few microamperes, and bench
enable at ss_1v08_m20c gave 210 ns at code 0 (extracted). The bleed gates
are now tied to vbp in the settle window (160 ns), and the bleed masters
run 53:1 (stage 1, from a 1.5:1 sense mirror) and 40:1 (stage 2) instead of
80:1, so the loop pulls harder (120, 120 and 120 ns at codes 8, 0 and 15 at
ss_1v08_m20c, and 120, 120 and 100 ns at tt_1v20_27c, by the measure in
whole tone periods). With the vcm driver rework of note 5.19 and the finer
measure, the CI run gives 117.25 ns at ss_1v08_m20c and 112.75 ns at
tt_1v20_27c, slowest of the three codes. The window level has since moved
from vbp to a replica of each bleed master (note 12.11).

12.5 Phase margin of the loops
------------------------------

A 40:1 bleed mirror with a 2:1 sense mirror in both stages left stage 2 with
30 to 43 degrees at code 0 (schematic, double injection at the bleed gates).
Stage 2 went back to 1:1, and stage 1 then gave 50 degrees at tt, code 0,
extracted. Stage 1 is now at 53:1 and 1.5:1, with its diodes at 1 um length.
Bench stability, which breaks each loop between its bleed master and the
bleed gates at codes 0 and 15, gives at least 60.9 degrees for the gain holds
at the four corners (stage 1, code 0, at ff_1v32_85c) in the CI run, with a
low-frequency loop gain of 12.6 to 15.1 dB in stage 1 and 9.5 to 12.4 dB in
stage 2.

12.6 Power of the loops
-----------------------

The loops add their sense, bleed-master and temperature branches, about
45 uA at tt and code 5. Bench supply at tt_1v20_27c and code 5 gives
1.923 mW against 1.834 mW before the hold. The trim table regenerated from
the model fitted on the held design then put code 5 at about 1.95 mW, so the
power bound of the trim would have moved every part from code 5 to code 4.
With the current cuts of notes 5.14 to 5.16 the CI run gives 1.814 mW at
code 5, and the table regenerated after them keeps every part at code 5
(code 6 is 1.914 mW in the table, over the 1.9 mW bound).

12.7 One operating point
------------------------

The loops were started from either rail at ss, 1.08 V, -20 C, at codes 0 and
15, with the extracted core. A deck run outside the project (the netlist of
bench enable, pd falling at 50 ns, a test fixture that holds vb1 and vb2 at
vss or at vdd through 1 kohm until 250 ns, then releases them) gave the
figures below at 590 ns.

.. list-table::
   :header-rows: 1

   * - Code
     - Start
     - vb1 (V)
     - vb2 (V)
     - Tone gain (dB)
   * - 0
     - vss
     - 0.4994
     - 0.5123
     - 20.95
   * - 0
     - vdd
     - 0.4997
     - 0.5122
     - 20.96
   * - 15
     - vss
     - 0.4140
     - 0.4321
     - 21.50
   * - 15
     - vdd
     - 0.4145
     - 0.4320
     - 21.51

Both starts reach the same point within 0.5 mV, so each loop has one
operating point there. With the bleeds off the tail pulls the outputs down,
and with the bleeds fully on the tail cannot sink them, so neither rail holds.

12.8 Sensitivities of the held design
-------------------------------------

``make analysis`` on the held design (schematic core, ideal references at
code 8) gives the sensitivities below. With the hold the bandwidth falls
slightly with temperature at a fixed current, and m falls about three times
faster, so the laws that would hold both now ask a falling core current and
an I_R that falls by a fifth over the range, against the rising laws that the
bias block gives. The present laws were kept, because the drift at the held
code is 2.1 to 4.7 % (bench trimmed, extracted) against the 12 % row, and
the nominal peaking stays at or under 0.76 dB. The rerun of the laws is left
for the supply term of section 12.3, which moves the share again.

.. list-table::
   :header-rows: 1

   * - Corner
     - d ln BW / dT (1e-3/K)
     - d ln m / dT (1e-3/K)
     - Core law for both (over -20 to 85 C)
     - I_R law for both
   * - tt_1v20_27c
     - -0.315
     - -0.961
     - -4.7 %
     - -22.5 %
   * - ss_1v08_m20c
     - -0.177
     - -0.835
     - -5.0 %
     - -19.7 %
   * - ff_1v32_85c
     - -0.300
     - -0.898
     - -5.0 %
     - -22.4 %
   * - ff_1v08_85c
     - -0.247
     - -1.051
     - -7.4 %
     - -26.9 %

12.9 Peaking spread over process
--------------------------------

The slow part peaks about 0.55 dB more than the typical part at the same
code and -20 C (0.68 against 0.14 dB at code 6, schematic), so the peaking
margin that the slow part uses cannot be spent as inductance at typical. The
untrimmed part of the Md current (xfix1p to xfix2n from vfix) sets how much of
R follows the vbn reference instead of I_R, and was swept with Mr narrowed to
win the bandwidth back (schematic macro at codes 6, -20 and 85 C, through
``rxamp.acbench``, deck outside the project). The table below gives the cold
peaking and the bandwidth at tt and ss. The fixed current cuts the spread, but
at equal peaking of the slow part the typical part gains at most 1.6 % of
bandwidth, so the present 3.2 um units and Mr widths were kept.

.. list-table::
   :header-rows: 1

   * - Fixed units (um)
     - Mr width
     - Peaking tt / ss (dB)
     - Bandwidth tt / ss (MHz)
   * - 0.5
     - as built
     - 1.85 / 2.76
     - 1121 / 971
   * - 3.2
     - as built
     - 0.14 / 0.68
     - 1025 / 918
   * - 4.8
     - 0.85
     - 0.16 / 0.76
     - 1039 / 931
   * - 4.8
     - 0.75
     - 0.66 / 1.42
     - 1085 / 960
   * - 6.4
     - as built
     - 0.00 / 0.00
     - 895 / 820
   * - 6.4
     - 0.75
     - 0.13 / 0.74
     - 1041 / 934

12.10 Phase margin after the shorter bleeds
-------------------------------------------

The bleeds at L 0.2 um (section 9.1, attempt 7) carry a sixth of the gate
area that they had, and the bleed lines were the loops' dominant pole. Bench
stability then gave the stage 1 gain hold 40.3 deg at tt_1v20_27c and 42.9 deg
at ss_1v08_m20c at code 0, with unity gain near 160 MHz, under the 45 deg row
(``signoff sim signoff/rxamp.toml stability --corner CORNER --samples 0``,
extracted core). A PMOS gate capacitor from each bleed line to vdd (xh1cap
10u/2u, xh2cap 6.6u/2u, about 150 and 100 fF) puts the unity gain at 62 to
145 MHz, and the gain holds keep 58.2 deg or more at tt_1v20_27c,
ss_1v08_m20c and ff_1v32_85c (same command).

12.11 Window level of the bleed gates
-------------------------------------

In the settle window each bleed-gate line (vb1, vb2) is tied by a
transmission gate to a window level (vw1, vw2), the drain of a replica of
its bleed master. The replica is two master units (2 x 0.69u/0.2u in
stage 1, 2 x 0.62u/0.2u in stage 2) at twice the master's final current,
(tail - 2 x inductor) / 53.6 in stage 1 and / 40 in stage 2, or 17.3 and
15.5 uA x s(code). That current is a copy of the vbp diode, as the tails
are, passed by a PMOS switch on settleb to an NMOS mirror at L 1 um. The
level so follows code, process and temperature, and no current flows
outside the window.

Before, the lines were tied to vbp itself, the level of a diode at L 0.5 um,
while the bleeds at L 0.2 um settle at another gate voltage. The loops then
moved the gates after the window by a step that changed with code, and the
slow part settled in 138.75 ns at code 15. The tie also loaded vbp. In the
operating point of bench stability's deck at ff_1v32_85c, window open, the
hold loops pulled vbp from 0.699 to 0.616 V, and the macro drew 3.81
instead of 2.84 mA (deck run outside the project, not kept).

The table gives the settle time after enable in ns at codes 0, 8 and 15
(``signoff sim signoff/rxamp.toml enable --corner CORNER --samples 0``,
extracted core), with the lines tied to vbp and at the window level.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbp, code 0
     - vbp, code 8
     - vbp, code 15
     - Window level, code 0
     - Window level, code 8
     - Window level, code 15
   * - tt_1v20_27c
     - 107.75
     - 107.50
     - 107.50
     - 103.25
     - 102.75
     - 102.50
   * - ss_1v08_m20c
     - 124.00
     - 128.00
     - 138.75
     - 117.00
     - 117.25
     - 114.00
   * - ff_1v32_85c
     - 103.25
     - 92.25
     - 84.25
     - 84.25
     - 84.25
     - 84.25
   * - ff_1v08_85c
     - 112.00
     - 103.00
     - 102.75
     - 102.75
     - 102.00
     - 98.00

The vcm driver's phase margin with the window open at ff_1v32_85c fell from
49.3 to 46.0 deg (bench stability, same options), because the earlier figure
was taken with vbp pulled low. The gain holds keep 59.4 deg or more at every
corner. A first cut fed the replica from a tail copy at vtail, cascoded from
vcm like the loop's own tail copy. It settled in 123.25 ns at ss_1v08_m20c,
but with its cascode gates on vcm the vcm driver kept 44.7 deg at
ff_1v32_85c, under the 45 deg row. Those gates moved off vcm in the same
deck (run outside the project) gave 45.6 deg, so the copy was moved to vbp.

Outside the window the sinks are off but still leak through the replica
diodes, and the power-down current at ff_1v32_85c rose from 0.561 to
0.717 uA (bench supply). Removing the sinks from an operating-point deck of that bench
(outside the project) took 0.155 uA off, so a series switch on settle in
each sink would cut it. The enabled
power at tt is unchanged (1.8905 against 1.8916 mW). The drawn core grows
from 92.2 x 204.7 to 94.0 x 214.4 um (``make layout``).

Bench trimmed without mismatch samples moved the gain by 0.001 dB, the
bandwidth by -0.09 % at tt_1v20_27c and -0.08 % at ss_1v08_m20c, and the
peaking by 0.002 and 0.004 dB, through the changed wiring. The ten mismatch
samples of the peaking row were not run, and the added devices change their
draws (section 12.12).

12.12 Peaking spread under mismatch
-----------------------------------

Any device added to the macro's netlist shifts the mismatch draws of the
devices after it, so bench trimmed's ten samples become new parts. Run over
the same ten seeds on the schematic macro at ss_1v08_m20c, code 11 and -20 C
(``rxamp.acbench`` on the sample headers of bench trimmed, deck outside the
project), the peaking of the held design spread from 0.18 to 1.46 dB around
0.85 dB nominal, and the chain gain over 1.30 dB. With the hold's sense
devices, I_R copies and tail copies free of mismatch (instance parameter
mm_ok=0) the gain spread fell to 0.76 dB, but the peaking kept its spread,
and with Mr, Md and their sources free of mismatch it did too (these draws
are not the same parts, because a device without mismatch takes no draw).
The worst of ten samples therefore lies about 1.5 deviations above the
nominal cold peaking of the slow part. The nominal was held near 0.5 dB on
the schematic (section 9.1, attempt 11), for a worst of ten near 1.1 dB on
the schematic and 1.2 dB extracted; section 12.13 reads the spread at three
deviations and lowers both.


12.13 Peaking at three deviations under mismatch
------------------------------------------------

A limit under mismatch is read at three deviations, and the worst of ten
samples lies at about 1.5. The project row peaking_3sigma judges mean + 3 sd
of 100 fixed-seed samples of bench trimmed at ss_1v08_m20c, each trimmed by
the production procedure. On the design before this note it failed:
1.5215 dB against 1.5 dB, mean 0.585 dB, sd 0.312 dB, worst sample 25 (code
7, -20 C) at 1.559 dB (``signoff run signoff/rxamp.toml --only spec`` on a
worktree of that design with the row; ``rxamp.peaking_spread`` on its bench
trimmed folder).

Where the spread comes from. The schematic macro was run at ss, 1.08 V,
-20 C and code 11 with mismatch on one group of devices at a time (instance
parameter mm_ok=0 on all others, 24 seeds a group, ``rxamp.acbench`` driven
by a script outside the project). Every device together gave 0.286 dB (one
sigma) about 0.50 dB. By group: bias block 0.212 dB, core tails and their
replica 0.137, Md with its sources and the untrimmed copy 0.130, gain holds
0.088, Mr 0.077, inductor devices 0.025, pairs 0.018, buffer 0.011, bleeds
0.004, the core's capacitors and coupling resistors 0.002, input coupling 0.
Split further, the vbn diode (XDBN, one 3.05u/0.26u unit) gave 0.130 dB and
its copy in the core (xfixn, one 5u/0.26u unit) 0.109 dB. The two set the
untrimmed 1.1 uA of each Md current, a part of R that the trim does not
correct, with under 1.3 um2 of gate each. Next came the I_R DAC (its copy
from pgate 0.068, reference 0.072, units 0.058 dB), the I_R multiplier
(0.069) and the core DAC (0.079).

Attempt 1, kept. The vbn diode and its copy are each two chains of two of
their former units: four times the gate area at the same W/L, with the unit
widths at which vbn was set. In the same study they give 0.080 and 0.060 dB,
every device together 0.252 dB (different draws, since the device count
changed). The chains also copy more current at cold than single units: the
vfix diode carries 10.5 % more at ss, 1.08 V and -20 C, 6.4 % at tt and
-20 C, 3.0 % at tt and 27 C and 1.6 % at ss and 85 C (operating point,
schematic, the trimmed codes), so the slow part's nominal cold peaking fell
from 0.50 to 0.35 dB on the schematic, and the cold bandwidth about 1 %. A
trial with single units at twice the length (10u/0.52u, then 11.8u/0.52u in
the copy to hold the slow part's cold peaking at 0.49 dB) kept the cold
figures but lost 0.8 to 1.2 % of bandwidth at tt and ff at every
temperature (schematic), and was not taken further.

Figures of ``signoff run signoff/rxamp.toml`` on the chains (extracted core,
the trim table regenerated by ``make trim-table``; its code 6 ratio moved
from 0.9354 to 0.9340): peaking_3sigma 1.165 dB, mean 0.467 dB, sd 0.233 dB,
worst sample 62 (code 8, -20 C) at 1.089 dB. The nominal slow part peaks
0.44 dB at -20 C (0.58 dB before). Over 100 samples at each of the other
corners (``signoff sim signoff/rxamp.toml trimmed --corner CORNER --samples
100``, outside CI) mean + 3 sd is 0.50 dB at tt_1v20_27c, 0.05 dB at
ff_1v32_85c and 0.16 dB at ff_1v08_85c. The locked row's ten samples give 0.18,
0.68, 0.00 and 0.03 dB at the four corners (0.47, 1.10, 0.00 and 0.14 dB
before). The held bandwidth fell at every corner: 919.3, 945.4, 972.9 and
957.5 MHz against 928.2, 955.8, 977.5 and 964.3 MHz, now lowest at -20 C at
each, and the drift rose to 1.09, 1.54, 3.63 and 3.76 %. Gain, enable,
power, noise, function, start-up, phase margin and the model rows hold;
headroom is as before once the chains' lower units are judged as such
(section 8.4). The gain core's area grew from 20154 to 20417 um2.
