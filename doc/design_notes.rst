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

4.1 Output level against the Md source (open)
---------------------------------------------

With the real bias each stage output sits about 10 mV above its Md source
(bench trimmed at tt_1v20_27c), against 2.5 mV with ideal bias currents. The
I_R copies that feed and drain the sense node differ by about 4 %, and the
difference flows through the 50 kohm sense network. R runs about 25 % low, and
peaking under mismatch reaches 2.8 dB at tt and 4.3 dB at ff.

4.2 Temperature law of the bias (open)
--------------------------------------

IB rises 44 % from -20 to 85 C at tt. The tails and bleeds follow it, so the
active-inductor current and g_mp rise with temperature. At the held code the
gain falls from 20.9 to 19.5 dB and the bandwidth rises from 854 to 1041 MHz
(20 % drift). The inversion level of the multiplier pair must move towards
constant-gm for the tails while I_R keeps the law that cancels the inductance
drift.

4.3 vcm and vcmb under load (open)
----------------------------------

The super source followers that drive vcm and vcmb do not hold their level
under the 150 uA steps of the settle window. vcm overshoots to about 1.0 V when
the window boost switches on and drops to 0.59 V when it closes. The macro
still settles within 1 dB in 90 ns at tt and ss (bench enable).
