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
own. A 4-bit binary trim scales the whole bias, and a power-down pin, a settle
window after enable and a source-follower output buffer complete the macro.
The input, the interstage and the buffer are AC coupled through cap_cmim with
rppd bias resistors.

.. code-block:: text

             vdd --------------+---------------------+--------------------+
                        +------+------+       +------+------+      +------+------+
   inp/inn --||-- rppd->| stage 1     |--||-->| stage 2     |--||->| follower    |--> outp/outn
   (100 ohm)    to vcm  | pair + AI   |  vcm  | pair + AI   | vcmb | buffer      |    (100 fF)
                        +------+------+       +------+------+      +------+------+
     pd, trim[3:0] --> bias: two beta multipliers, start-up, trim DACs, vcm, vcmb,
                       trimmed core (vbp) and I_R (vtp) references, settle window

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
     - @COMPRESSION_MV@
     - mV

4 Electrical characteristics
============================

The table gives the figures of ``signoff run signoff/rxamp.toml`` in the CI run
of this release (@CI_RUN@), extracted, at the four sign-off corners. Each part
is trimmed as in production (section 12) at 27 C and 1.2 V on its own process,
and every corner's part gets code 5. Gain and bandwidth are the lowest, drift
the change and peaking the largest over -20, 27 and 85 C at the corner's
supply; peaking is the worst of 10 fixed-seed mismatch samples.

@CHARACTERISTICS@

The bandwidth and headroom rows are not met. Three attempts at each, and the
analysis that puts the bandwidth out of reach within the 2 mW power bound,
stand in the design notes (sections 9.1 and 9.2). The model's resistor law
(project row) is judged because the bandwidth moves little with R (design
notes, section 11.2).

5 Frequency response
====================

The response below is the typical part at its trimmed code at -20, 27 and
85 C, extracted (``make figures``, which runs ``rxamp.acbench`` on the netlist
of ``signoff sim signoff/rxamp.toml trimmed --corner tt_1v20_27c``).

.. image:: figures/frequency_response.png

6 Gain and bandwidth against temperature and trim code
======================================================

The curves come from the model, fitted at each corner by bench model and swept
from -20 to 85 C in 5 C steps at every code (``make sweeps``, results in
results/model_sweep_CORNER.csv). The model agrees with the transistors within
@MODEL_ERROR@ % in bandwidth at the four corners (section 13).

.. image:: figures/bandwidth_temperature.png

.. image:: figures/gain_temperature.png

.. image:: figures/bandwidth_code.png

@SWEEP_TABLE@

7 Peaking under mismatch
========================

The peaking at the trimmed code, worst over -20, 27 and 85 C, of 10 mismatch
samples at each corner is given below (bench trimmed in the CI run, extracted).

@PEAKING_TABLE@

8 Enable timing
===============

After pd falls, a settle window of about 100 ns shorts the coupling networks to
their bias, boosts the slow bias lines, and then opens. The gain is within 1 dB
of its final value after the times below (bench enable in the CI run,
extracted, slowest of codes 0, 8 and 15, 2 mV tone).

@ENABLE_TABLE@

9 Power
=======

The enabled power and the power-down current are given below (bench supply in
the CI run, extracted). The trim procedure never chooses a code whose supply
current in the trim table would exceed 1.9 mW at 1.2 V.

@POWER_TABLE@

10 Noise
========

The differential input-referred noise at 100 MHz is @NOISE@ nV/rtHz at the
typical corner (bench noise in the CI run, extracted). It is an estimate from
.noise on the transistors, which ngspice gives for the small-signal operating
point only.

11 Compression
==============

The input 1 dB compression point comes from a transient amplitude sweep of the
typical part at code 5, 27 C and 1.2 V, extracted, with a 100 MHz tone from
2 mV up in 1 dB steps (``make compression``, results in
results/compression_tt_1v20_27c.csv).

.. image:: figures/compression.png

@COMPRESSION_TEXT@

12 Trim procedure
=================

The part is trimmed once on the tester, at 27 C and 1.2 V. The bandwidth is
measured at code 8, and ``python3 -m rxamp.trim BANDWIDTH_HZ`` picks the lowest
code whose predicted bandwidth reaches 1.0 GHz, within a cold peaking of 1 dB
and a supply power of 1.9 mW from the trim table. When no code qualifies it
returns the code of most bandwidth within both bounds and says so. The code is
then held over temperature. The trim table (rxamp/trim_table.csv) is generated
from the model fitted at typical by ``make trim-table``. Its code 8 bandwidth
at 27 C is @TABLE_CENTRE@ MHz, and the codes span @TABLE_SPAN@ of it.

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

@MODEL_TABLE@

The model's compression comes from the pairs' current limit only, because Mr
is linear in it, so its 1 dB compression point (@MODEL_COMPRESSION@) lies
above the transistors'. Quote the transistor figure of section 11.

14 Layout
=========

The gain core is drawn by layout/gain_core.py from the sizes in
circuits/gain_core.sp: common-centroid pairs with dummies and their MIM
neutralization, Md and Mr of each side in one row, active-inductor and bleed
devices interleaved, and the halves mirrored about the centre line. It measures
@AREA@ um2, has no DRC error and matches its schematic in LVS
(``signoff run signoff/gain_core.toml`` in the CI run). The other blocks are
not drawn yet and are simulated as schematics with estimated wire loads.

.. image:: figures/gain_core.png

15 Integration notes
====================

* The inputs are AC coupled inside the macro (1.5 pF with 40 kohm to vcm,
  a high-pass corner near 2.7 MHz), so the source needs no DC path and sets no
  bias. The bottom plates of the coupling capacitors face the pins.
* The outputs are source followers with their DC level set inside the macro
  (near @OUTPUT_LEVEL@ V at typical); a mixer that needs another level must be
  AC coupled. The bandwidth above holds for 100 fF per side, and the
  follower's pole moves with the load as gf / (co + C_load) in the model.
* The linear input range is small because Mr's conductance follows the swing
  on its channel; keep the input below the compression point of section 11 and
  expect the following mixer to see at most about @OUTPUT_SWING@ mV peak
  differential in the linear range.
* The trim code must be held static while enabled. After pd falls, allow the
  enable time of section 8 before the gain is used.
* pd high draws the power-down current of section 9; the outputs are then
  undefined.
