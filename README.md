# rxamp

rxamp is a temperature-stable wideband receive amplifier for the duty-cycled
body-area radio of a wearable patient monitor. It is a hard macro in IHP SG13G2,
built from 1.2 V sg13_lv devices on a 1.08 V to 1.32 V supply. It takes a 100 ohm
differential source and drives a mixer of 100 fF per side.

Two NMOS differential stages carry the gain. Each is loaded by gyrator active
inductors, a strong-inversion PMOS whose gate is fed from its drain through an NMOS
triode resistor Mr in weak inversion, so the outputs are shunt-peaked. Mr's gate is
set by a matched diode-connected weak-inversion device Md that carries a trimmed
copy of the beta-multiplier current, so the resistance follows the bias current's
temperature law. A 4-bit trim of that current, a power-down pin and a
source-follower buffer complete the macro.

```
          vdd ───────────────┬─────────────────────┬───────────────────┐
                      ┌──────┴──────┐       ┌──────┴──────┐     ┌──────┴──────┐
 inp/inn ─┤├─ rppd ──▶│ stage 1     │─┤├───▶│ stage 2     │─┤├─▶│ follower    │──▶ outp/outn
 (100 ohm)  to vcm    │ pair + AI   │  vcm  │ pair + AI   │ vcmb│ buffer      │   (100 fF)
                      └──────┬──────┘       └──────┬──────┘     └──────┬──────┘
   pd, trim[3:0] ──▶ bias: beta multiplier, start-up, trim DAC, vcm, vcmb, vbp,
                     trimmed I_R references, settle window
```

## Status

This is the first cut at transistor level. Every block is a hand-written SPICE
subcircuit in `circuits/`, and nothing is drawn yet. The table below gives the
figures of the sign-off run (`signoff run signoff/rxamp.toml`) on the schematic,
with the trim code chosen by the production procedure at 27 C. Rows that are not
met stand in `signoff/pending` with their reasons.

| Row | Limit | tt_1v20_27c | ss_1v08_m20c | ff_1v32_85c | Status |
|---|---|---|---|---|---|
| gain, lowest over -20 to 85 C | at least 20 dB | 19.49 | 20.12 | 19.40 | open |
| bandwidth, lowest over -20 to 85 C | at least 900 MHz | 854 | 588 | 1111 | open |
| bandwidth drift, -20 to 85 C | at most 12 % | 20.0 | 25.9 | 15.8 | open |
| peaking, worst of 10 mismatch samples | at most 1.5 dB | 2.76 | 1.11 | 4.33 | open |
| settle time after enable | at most 150 ns | 90 | 90 | 70 | met |
| enabled power | at most 2 mW | 1.70 | | | met |
| power-down current | at most 1 uA | | | 0.34 | met |
| input noise at 100 MHz (stretch) | at most 6 nV/rtHz | 5.04 | | | met |
| tone gain from power-up | at least 20 dB | 21.43 | 21.17 | 19.51 | met at tt, open at ff |
| bias current after a 10 us ramp | at least 5 uA | 10.0 | 5.98 | 16.0 | met |
| least VDS - VDsat (project row) | at least 50 mV | 29.5 | 30.6 | -83.0 | open |
| model bandwidth error | at most 10 % | | | | model not built |

## Pins

The macro has the pins below. Trim and pd are static CMOS levels held by the host.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | RF input, AC coupled inside the macro |
| outp, outn | output | to the mixer, DC level set inside |
| pd | input | power-down when high |
| trim3 to trim0 | input | binary code of I_R, 8 is the untrimmed centre |

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's
OSDI models, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of
this workplace. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list.

```
make            # gm/ID tables from the kit, then the sign-off run
make test       # pytest, then signoff run signoff/rxamp.toml
```

`make trim-table` regenerates the trim table at typical, and `make blocks` runs
the gain core's block testbenches.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file and the top level rxamp.sp |
| benches/ | ngspice decks of the sign-off benches, block testbenches in blocks/ |
| rxamp/ | gm/ID tables, measurements, trim procedure, command benches |
| signoff/ | rxamp.toml, the locked limits, the pending list |
| tests/ | pytest tests, own inputs in cases/, planted faults in faults/ |
| doc/ | design review table and design notes |
