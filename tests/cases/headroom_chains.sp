* Test input: series chains for the headroom bench's lower-unit rule.
* xdn_1 over xdn_2 is a diode chain; x77 over x78 a copy chain written as an
* extraction writes it (x78 with drain and source swapped, a generated net).
* xcas over xsink is a cascode (two gates), xtap_1 over xtap_2 a chain whose
* middle also feeds xprobe's gate, xpar_1 and xpar_2 two units side by side
* on the rail, and xp_1 over xp_2 a PMOS diode chain under vdd.
.subckt bias vdd vss
xdn_1 vbn vbn dna vss sg13_lv_nmos w=3u l=0.26u
xdn_2 dna vbn vss vss sg13_lv_nmos w=3u l=0.26u
xcas out vcm mid vss sg13_lv_nmos w=2u l=0.13u
xsink mid vbn vss vss sg13_lv_nmos w=2u l=0.26u
xtap_1 t vbn tmid vss sg13_lv_nmos w=1u l=0.26u
xtap_2 tmid vbn vss vss sg13_lv_nmos w=1u l=0.26u
xprobe vdd tmid vss vss sg13_lv_nmos w=1u l=0.26u
xpar_1 q vbn vss vss sg13_lv_nmos w=1u l=0.26u
xpar_2 vss vbn q vss sg13_lv_nmos w=1u l=0.26u
xp_1 vp vp pmid vdd sg13_lv_pmos w=2u l=1u
xp_2 pmid vp vdd vdd sg13_lv_pmos w=2u l=1u
.ends
.subckt gain_core vdd vss
x77 fixs vbn net_n31_68 vss sg13_lv_nmos ad=1.7p w=5u l=0.26u
x78 vss vbn net_n31_68 vss sg13_lv_nmos ad=1.7p w=5u l=0.26u
.ends
.subckt rxamp vdd vss
xbias vdd vss bias
xcore vdd vss gain_core
.ends
