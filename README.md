# rxamp

rxamp is a temperature-stable wideband receive amplifier for the duty-cycled
body-area radio of a wearable patient monitor. It is a hard macro in IHP SG13G2,
built from 1.2 V sg13_lv devices on a 1.08 V to 1.32 V supply. It takes a 100 ohm
differential source and drives a mixer of 100 fF per side.

Two NMOS differential stages carry the gain. Each is loaded by gyrator active
inductors, a strong-inversion PMOS whose gate is fed from its drain through an NMOS
triode resistor Mr in weak inversion, so the outputs are shunt-peaked. Mr's gate is
set by a matched diode-connected weak-inversion device Md on each output, which
carries a copy of the beta-multiplier current I_R, so the resistance follows that
current's temperature law. The core's tails and bleeds come from a second beta
multiplier with a flatter law of its own, chosen with I_R's from the core's
sensitivities to temperature and current, which holds the bandwidth drift to
a few percent at the four corners. Each stage's gain is held by a current
loop on its bleed: sense PMOS on the inductor gates copy the inductor
current, a tail copy and a copy of I_R set the share of the branch that it
must carry, and the error sets the bleed gates, so the gain no longer
follows the mirror errors of the bleed. A 4-bit trim scales
the core's currents and I_R together, and a power-down pin, a settle window
after enable and a source-follower buffer complete the macro.

```
          vdd ───────────────┬─────────────────────┬───────────────────┐
                      ┌──────┴──────┐       ┌──────┴──────┐     ┌──────┴──────┐
 inp/inn ─┤├─ rppd ──▶│ stage 1     │─┤├───▶│ stage 2     │─┤├─▶│ follower    │──▶ outp/outn
 (100 ohm)  to vcm    │ pair + AI   │  vcm  │ pair + AI   │ vcmb│ buffer      │   (100 fF)
                      └──────┬──────┘       └──────┬──────┘     └──────┬──────┘
   pd, trim[3:0] ──▶ bias: two beta multipliers, start-up, trim DACs, vcm, vcmb,
                     trimmed core (vbp) and I_R (vtp) references, follower sink
                     reference (vbf), settle window
```

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
characteristics at the four corners, curves, trim procedure, model, layout and
integration notes. The macro contains no clocked logic, so it has no logic
testbench, reset test or digital implementation flow.

## Results

Every block is a hand-written SPICE subcircuit in `circuits/`. The gain core is
drawn by `layout/gain_core.py` (gdstk, the kit's PCells) and signed off on its
own in `signoff/gain_core.toml` (DRC, LVS, extraction and a block row); the
macro's rows in `signoff/rxamp.toml` simulate that extracted core (capacitance
only) with the other blocks as schematics ("extracted" below), and
`signoff/rxamp_crossings.toml` holds the trimmed rows at the two crossings of
process and passives that the corners leave out. The Verilog-A
model `model/rxamp.va` is compiled by `make model` and fitted at each corner by
bench model ("model").

The table gives the figures of the CI run of this release (`bash .ci/run` on a
clean clone, `signoff run signoff/rxamp.toml`, 10 mismatch samples for
peaking and 100 at ss_1v08_m20c for its three-deviation row), each part trimmed by the production procedure at 27 C: the typical
part gets code 6, the slow part code 11 and both fast parts code 5. Rows
that are not met stand in `signoff/pending` with their reasons; the design
notes (section 9) record the attempts at them.

| Row | Limit | tt_1v20_27c | ss_1v08_m20c | ff_1v32_85c | ff_1v08_85c | Netlist | Status |
|---|---|---|---|---|---|---|---|
| gain, lowest over -20 to 85 C | at least 20 dB | 21.58 | 20.71 | 22.67 | 20.83 | extracted | met |
| bandwidth, lowest over -20 to 85 C | at least 900 MHz | 917 | 944 | 969 | 954 | extracted | met |
| bandwidth drift, -20 to 85 C | at most 12 % | 1.10 | 1.56 | 3.68 | 3.76 | extracted | met |
| peaking, worst of 10 mismatch samples | at most 1.5 dB | 0.17 | 0.68 | 0.00 | 0.03 | extracted | met |
| peaking, mean + 3 sd of 100 mismatch samples (project row) | at most 1.5 dB | | 1.17 | | | extracted | met |
| settle time after enable, codes 0, 8, 15 from power-up and the trimmed code after 30 and 2 ns of power-down | at most 150 ns | 112.5 | 120.0 | 102.0 | 95.0 | extracted | met |
| enabled power, code 6 | at most 2 mW | 1.858 | | | | extracted | met |
| power-down current | at most 1 uA | | | 0.72 | | extracted | met |
| input noise at 100 MHz (stretch) | at most 6 nV/rtHz | 3.98 | | | | extracted | met |
| tone gain from power-up | at least 20 dB | 22.23 | 21.86 | 22.55 | 20.74 | extracted | met |
| bias current after a 10 us ramp | at least 5 uA | 10.77 | 7.55 | 14.92 | 13.55 | extracted | met |
| phase margin of the level drivers and gain holds | at least 45 deg | 50.3 | 49.2 | 47.3 | 49.0 | extracted | met |
| least VDS - VDsat (project row) | at least 50 mV | 3.7 | 11.8 | -53.4 | -35.9 | extracted | open |
| model bandwidth error | at most 10 % | 2.93 | 2.64 | 3.80 | 4.55 | model against extracted | met |
| model resistor law error (project row) | at most 10 % | 5.41 | 5.29 | 6.40 | 6.34 | model against extracted | met |

The chain gain at each part's code over the four corners and -20, 27 and
85 C spans 20.71 dB (ss_1v08_m20c, 85 C) to 23.64 dB (ff_1v32_85c, -20 C),
2.93 dB; at 1.08 and 1.2 V it spans 20.71 to 22.42 dB, 1.71 dB (CI prints
the table after the sign-off run, and then the worst peaking samples of each
corner). The gain hold's share falls as the supply
rises, so the 1.32 V corner carries the top of the spread (design notes,
section 12.3). The drawn core keeps 0.903 of the schematic's bandwidth at
tt, code 6 and 27 C (923.6 against 1022.4 MHz, `make wiring`), against the
aim of 0.90. The typical part draws 1.858 mW at code 6 (bench supply). At
1.32 V the fast part draws the most of any corner's part at its own code,
2.861 mW at code 5 and 85 C (datasheet, section 9), where the power row does
not apply.

The trim target is 975 MHz at 27 C and 1.2 V, the least that covers what
the trimmed parts of bench trimmed lost to drift, supply and the table's
error, mismatch included (datasheet, section 12). The slow part qualifies at
code 11 and both fast parts at code 5. The typical part is stopped by the
1.9 mW bound at code 6 (predicted 920 MHz); code 7 would need 39 uA less
supply current (design notes, section 9.1, attempt 12). The bound gives way
for a part that every code within it leaves predicted under the 900 MHz
row, because the power row judges the typical part only (design notes,
section 10.4).

The transistor input 1 dB compression point at typical is 72.2 mV peak
differential, after up to 3.1 dB of gain expansion near 32 mV (`make
compression`, extracted, code 6).

The crossings of process, passives, supply and temperature that the corners
leave out were run outside CI on the extracted core (`python3 -m
rxamp.crossings --cells CELLS`, design notes, section 10.4), and every part
meets the gain, bandwidth and peaking rows at its held code there. The two
parts whose passives cross their process are also rows of
`signoff/rxamp_crossings.toml`, which CI runs at 1.08, 1.2 and 1.32 V over
-20 to 85 C, extracted. The ff part with wcs passives gets code 11 and keeps
at least 947 MHz (1.08 V, -20 C), and the ss part with bcs passives gets
code 6 and keeps at least 20.21 dB (1.08 V, 85 C).

## Layout of the gain core

`make layout` draws `build/gds/gain_core.gds` from the sizes in
`circuits/gain_core.sp`: each pair as one common-centroid row of fingers with
shared sources, dummies at its ends and its MIM neutralization beyond them,
each Md chain as one row of fingers beside Mr, active-inductor and bleed
devices side by side, halves mirrored about the centre line, substrate ties
and guard rings. The script measures LU.b and the wide-metal spacing on what
it drew. No GDS is committed.

![gain core layout](doc/figures/gain_core.png)

## Pins

The macro has the pins below. Trim and pd are static CMOS levels held by the host.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | RF input, AC coupled inside the macro |
| outp, outn | output | to the mixer, DC level set inside |
| pd | input | power-down when high |
| trim3 to trim0 | input | binary code of the bias current, 0.7 to 1.7 times the first cut's centre in steps of 1/15 |

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the
kit's OSDI models, OpenVAF for the model, Magic, Netgen and KLayout for the
drawn core, Python 3 with NumPy, pytest and gdstk (matplotlib for `make
figures` only), and `signoff`. `signoff` is the sign-off command that
this project needs: it is installed with the kit tools, runs the benches of a
configuration at its corners, checks DRC, LVS and extraction of a drawn block,
and holds each figure to the locked limits. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, so the design is not signed off.

```
make            # gm/ID tables from the kit, then the sign-off runs
make test       # pytest, then the layout and signoff run of each configuration
```

`make layout` draws the gain core and `make model` compiles the model.
`make wiring` prints the wiring capacitance of each signal net of the drawn
core and its bandwidth against the schematic's at tt. `python3 -m
rxamp.gain_spread build/signoff/rxamp/spec/trimmed` prints the chain gain of
every corner and temperature from bench trimmed of the sign-off run, with its
least value and its spread; CI prints it after the sign-off run.
`make trim-table` regenerates the trim table from the model fitted at typical,
`make sweeps` runs the model's long sweeps at every corner into `results/`,
`make compression` the transistor amplitude sweep, and `make figures` the
datasheet's plots; none of these is part of CI. `make blocks` runs the gain
core's block testbenches and `make analysis` prints the core's small-signal
parameters against temperature and current.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file and the top level rxamp.sp |
| layout/ | the gdstk script of the gain core, its PCell calls and rule measures |
| benches/ | ngspice decks of the sign-off benches, block testbenches in blocks/ |
| rxamp/ | gm/ID tables, measurements, trim procedure, command benches, model fit and sweeps |
| model/ | the Verilog-A model rxamp.va |
| results/ | the model's long sweeps and the compression sweep, each with its command |
| signoff/ | rxamp.toml, gain_core.toml, the locked limits, the pending list |
| tests/ | pytest tests, own inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review table, design notes and figures |
