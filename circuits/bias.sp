* ------------------------------------------------------------------------------
* bias.sp  two beta multipliers, trim DACs, drivers and settle window
* ------------------------------------------------------------------------------

.subckt bias vdd vss pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp vcm vcmb settle settleb vbf

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------

XPDBP   pdb      pd       vdd      vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2
XPDBN   pdb      pd       vss      vss  sg13_lv_nmos w=2u    l=0.5u

* ------------------------------------------------------------------------------
* I_R multiplier, rppd, 10 uA in each branch
* ------------------------------------------------------------------------------
* I_R law, sizing choice: the pair runs in moderate inversion (gm/ID about 14,
* 2.2 uA/um at l=1u, tt table), which gives a rise of about 44 % from -20 to
* 85 C. Widening the pair or raising K moves it towards n phi_t ln(K) / R
* (PTAT over rppd), shrinking it towards constant-gm.

* Both branches run at the first cut's densities, so the law and every pgate
* and ngate copy stay as they were. The ngate diode keeps 4 um fingers. As one
* 2 um finger at 5 uA it stood 19 mV higher, and the core drew 16 % more.
XMN1    ngate    ngate    vss      vss  sg13_lv_nmos w=4u    l=1u
XMN2    ndrain   ngate    nsource  vss  sg13_lv_nmos w=16u   l=1u    ng=4
XMN2EN  pgate    pdb      ndrain   vss  sg13_lv_nmos w=1u    l=0.5u
* twice R with the heads, same drop at half current
XRS     nsource  vss      vss           rppd         w=1u    l=31.67u
XMP1    ngate    pgate    vdd      vdd  sg13_lv_pmos w=8u    l=1u    ng=2
XMP2    pgate    pgate    vdd      vdd  sg13_lv_pmos w=8u    l=1u    ng=2

* multiplier off
* XMN2EN stacks a second off device under pgate. XMN2 alone leaked 0.45 uA at
* ff, 1.32 V and 85 C.
XOFFP   pgate    pdb      vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XOFFN   ngate    pd       vss      vss  sg13_lv_nmos w=1u    l=0.5u

* ------------------------------------------------------------------------------
* Core multiplier, rsil and rppd, 5 uA in each branch
* ------------------------------------------------------------------------------
* Core law, sizing choice: the rsil share of the source resistance. With
* rsil alone (+3100 ppm/K) the current falls about 9 % from -20 to 85 C, with
* rppd alone it rises about 30 %. 10.2 kohm of rsil over 4.2 kohm of rppd
* gives +12 % at tt. Move both lengths together so that the pgatec current
* stays at 5 uA.
* Both branches run at the same densities, as in the I_R multiplier.

XMC1    ngatec   ngatec   vss      vss  sg13_lv_nmos w=4u    l=1u
* half width, half current
XMC2    ndrainc  ngatec   nsourcec vss  sg13_lv_nmos w=16u   l=1u    ng=4
* half current
XMC2EN  pgatec   pdb      ndrainc  vss  sg13_lv_nmos w=1u    l=0.5u
* twice R, same split
XRSC    nsourcec nmidc    vss           rsil         w=0.5u  l=730u
* twice R with the heads, same split
XRPC    nmidc    vss      vss           rppd         w=1u    l=16.27u
XMPC1   ngatec   pgatec   vdd      vdd  sg13_lv_pmos w=4u    l=1u
* half width, half current
XMPC2   pgatec   pgatec   vdd      vdd  sg13_lv_pmos w=4u    l=1u

XOFFPC  pgatec   pdb      vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XOFFNC  ngatec   pd       vss      vss  sg13_lv_nmos w=1u    l=0.5u

* ------------------------------------------------------------------------------
* Start-up, shared by both multipliers
* ------------------------------------------------------------------------------
* Node kick is set high in power-down and at power-up (held by the coupling cap
* and the keeper), pulls both pgates down, and latches low only once both
* ngates conduct, so the start-up carries no current while the bias runs. The
* clamps hold the zero states while kick is high, because each multiplier has
* a loop gain of K at leakage level and would otherwise start by itself.

XCKICK  vdd      kick                   cap_cmim     w=10u   l=10u
XPKICK  kick     vss                    cparasitic   c=4f
XCRUN   running  vss                    cap_cmim     w=8u    l=8u
* XSET must fill kick before the off switches have stopped a multiplier, so
* that a pd pulse of a few ns ends with a full kick and not with a multiplier
* left in its zero state.
XSET    kick     pdb      vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XKEEP   kick     running  vdd      vdd  sg13_lv_pmos w=0.15u l=4u

* The two sense devices in series are each twice as wide as a single one
* would be, so kick falls as fast. At half the width running came 45 ns
* later at ss and -20 C.
XSENSE  kick     ngate    sensemid vss  sg13_lv_nmos w=6u    l=1u
XSENSEC sensemid ngatec   sensebot vss  sg13_lv_nmos w=6u    l=1u
XSENSEN sensebot pdb      vss      vss  sg13_lv_nmos w=3u    l=0.5u
XRUNP   running  kick     vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XRUNN   running  kick     vss      vss  sg13_lv_nmos w=0.5u  l=0.5u
XCLAMP  ngate    kick     vss      vss  sg13_lv_nmos w=0.15u l=4u
XCLAMPC ngatec   kick     vss      vss  sg13_lv_nmos w=0.15u l=4u

* start-up paths
* The kick devices are kept weak, so that the multipliers overshoot less
* while kick is high. At 2u/0.5u they drove both to several times their
* current, and vbp sat 0.1 V low for 30 ns at ss and -20 C.
XKICK   pgate    kick     kickoff  vss  sg13_lv_nmos w=0.5u  l=1u
XKICKC  pgatec   kick     kickoff  vss  sg13_lv_nmos w=0.5u  l=1u
XKICKEN kickoff  pdb      vss      vss  sg13_lv_nmos w=1u    l=1u

* ------------------------------------------------------------------------------
* Settle one-shot
* ------------------------------------------------------------------------------
* The window opens with pdb and closes about 50 ns after the multipliers
* report running, so a slow supply ramp also gets a full window. The delay
* capacitor hangs from vdd, so delay starts high at power-up and the window
* opens then too. Hung from vss, it started low, the window never opened on a
* 50 ns ramp, and the macro took 450 ns to settle at ss and -20 C. The 150 um
* resistor keeps the window open about 80 ns after running at ss and -20 C.

XRDYP   idle     running  vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XRDYN   idle     running  vss      vss  sg13_lv_nmos w=0.5u  l=0.5u
XRDLY   idle     delay    vss           rppd         w=0.5u  l=150u
XCDLY   delay    vdd                    cap_cmim     w=26u   l=26u
XPDLY   delay    vss                    cparasitic   c=10f

* delay set from pd
* Through XRDLY alone delay charges in about 80 ns, so a shorter power-down
* would leave the window shut. XDSET fills the 1 pF within a 2 ns pd pulse.
XDSET   delay    pdb      vdd      vdd  sg13_lv_pmos w=16u   l=0.13u ng=4

XD1P    delayb   delay    vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XD1N    delayb   delay    vss      vss  sg13_lv_nmos w=0.5u  l=0.5u
XD2P    open     delayb   vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XD2N    open     delayb   vss      vss  sg13_lv_nmos w=0.5u  l=0.5u

* window gate
XWP1    settleb  pdb      vdd      vdd  sg13_lv_pmos w=2u    l=0.5u
XWP2    settleb  open     vdd      vdd  sg13_lv_pmos w=2u    l=0.5u
XWN1    settleb  pdb      wmid     vss  sg13_lv_nmos w=0.5u  l=1u
XWN2    wmid     open     vss      vss  sg13_lv_nmos w=0.5u  l=1u
XSETP   settle   settleb  vdd      vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2
XSETN   settle   settleb  vss      vss  sg13_lv_nmos w=2u    l=0.5u

* boost enable, held off while the kick is active and ended before the window
* An inverter with a high threshold (strong PMOS, weak NMOS) ends the boost
* about 12 ns before the window closes at ss and -20 C, so the vcm driver holds
* vcm by its own loop when the settle switches open.
XEIP    earlyb   delay    vdd      vdd  sg13_lv_pmos w=2u    l=0.13u
XEIN    earlyb   delay    vss      vss  sg13_lv_nmos w=0.3u  l=2u
XEP     early    earlyb   vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XEN     early    earlyb   vss      vss  sg13_lv_nmos w=0.5u  l=0.5u
XBSTP1  boostb   settle   vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XBSTP2  boostb   running  vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XBSTP3  boostb   early    vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XBSTN1  boostb   settle   bstmid   vss  sg13_lv_nmos w=0.5u  l=1u
XBSTN2  bstmid   running  bstmid2  vss  sg13_lv_nmos w=0.5u  l=1u
XBSTN3  bstmid2  early    vss      vss  sg13_lv_nmos w=0.5u  l=1u

* ------------------------------------------------------------------------------
* vbn, 5 uA untrimmed
* ------------------------------------------------------------------------------

* vbn feeds only the untrimmed part of the core's Md current. It follows the
* core multiplier's law (+12 % from -20 to 85 C) instead of I_R's (+44 %), so
* R is lower at cold and higher at heat than I_R alone would set it. The slow
* part's cold peaking fell from 0.85 to 0.70 dB and the typical part's
* bandwidth drift from 3.7 to 0.6 % (schematic, codes 11 and 6).
XCBN    vbn      pgatec   vdd      vdd  sg13_lv_pmos w=4u    l=1u
* Half current at the same vbn. A single 2.5 um finger ran 12 mV high (narrow
* channel), so the unit width is set at tt to give the old vbn. The diode is
* two chains of two units, as is its copy in the core, for four times the
* gate area at the same W/L. As one unit each, the two were the largest
* share of the slow part's peaking spread under mismatch (0.13 and 0.11 dB
* of 0.29 dB, one sigma, schematic, code 11, -20 C); as chains 0.08 and
* 0.06 dB. The chains copy 10 % more at ss and -20 C (3 % at tt and 27 C),
* which took the slow part's nominal cold peaking from 0.50 to 0.35 dB.
XDBN_1  vbn      vbn      dbna     vss  sg13_lv_nmos w=3.05u l=0.26u
XDBN_2  dbna     vbn      vss      vss  sg13_lv_nmos w=3.05u l=0.26u
XDBN_3  vbn      vbn      dbnb     vss  sg13_lv_nmos w=3.05u l=0.26u
XDBN_4  dbnb     vbn      vss      vss  sg13_lv_nmos w=3.05u l=0.26u
XOFFBN  vbn      pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u

* ------------------------------------------------------------------------------
* vbf, 10 uA untrimmed, for the followers' sinks
* ------------------------------------------------------------------------------
* The diode runs at about four times vbn's density, so the sinks carry their
* current in a quarter of the width and put less drain on the outputs.
XCBF    vbf      pgate    vdd      vdd  sg13_lv_pmos w=8u    l=1u    ng=2
XDBF    vbf      vbf      vss      vss  sg13_lv_nmos w=1.25u l=0.26u
XOFFBF  vbf      pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u

* ------------------------------------------------------------------------------
* Code drive
* ------------------------------------------------------------------------------

XTB0P   trimb0   trim0    vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTB0N   trimb0   trim0    vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTB1P   trimb1   trim1    vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTB1N   trimb1   trim1    vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTB2P   trimb2   trim2    vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTB2N   trimb2   trim2    vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTB3P   trimb3   trim3    vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTB3N   trimb3   trim3    vss      vss  sg13_lv_nmos w=0.3u  l=0.5u

* ------------------------------------------------------------------------------
* Core DAC, vbp = 10 uA x (0.7 + code/15), units of 1/3 uA
* ------------------------------------------------------------------------------
* Fifteen units take half the core multiplier's current. The output has 21
* fixed units and 2, 4, 8 and 16 switched ones, in weak inversion at 4u/0.5u.
* The series switch of each unit is also its cascode. Its gate swings between
* vss and dacgatec, one switch VGS above the reference diode, so every unit
* drain sits at the reference VGS. Without it DIBL in weak inversion adds
* about 40 %.

XCREFC  dacgatec pgatec   vdd      vdd  sg13_lv_pmos w=4u    l=1u
XCASRC  dacgatec dacgatec dacrefc  vss  sg13_lv_nmos w=15u   l=1u    ng=15
XDREFC  dacrefc  dacrefc  vss      vss  sg13_lv_nmos w=60u   l=0.5u  ng=15
XOFFGC  dacgatec pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u
XOFFRC  dacrefc  pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u

* switch drive
* A transmission gate passes dacgatec. An inverter supplied from dacgatec left
* the switches off at ff and 85 C, where the I_R DAC rail sits near 0.23 V.
XTC0N   tgatec0  trim0    dacgatec vss  sg13_lv_nmos w=0.3u  l=0.5u
XTC0P   tgatec0  trimb0   dacgatec vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTC0L   tgatec0  trimb0   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTC1N   tgatec1  trim1    dacgatec vss  sg13_lv_nmos w=0.3u  l=0.5u
XTC1P   tgatec1  trimb1   dacgatec vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTC1L   tgatec1  trimb1   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTC2N   tgatec2  trim2    dacgatec vss  sg13_lv_nmos w=0.3u  l=0.5u
XTC2P   tgatec2  trimb2   dacgatec vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTC2L   tgatec2  trimb2   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTC3N   tgatec3  trim3    dacgatec vss  sg13_lv_nmos w=0.3u  l=0.5u
XTC3P   tgatec3  trimb3   dacgatec vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTC3L   tgatec3  trimb3   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u

* unit gates
* An off unit has its gate pulled to vss. Held at the reference it drew its
* current through the drain pull-up, 11.6 uA at code 6 in both DACs.
XUGC0N  ugatec0  trim0    dacrefc  vss  sg13_lv_nmos w=0.3u  l=0.5u
XUGC0P  ugatec0  trimb0   dacrefc  vdd  sg13_lv_pmos w=0.3u  l=0.5u
XUGC0L  ugatec0  trimb0   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XUGC1N  ugatec1  trim1    dacrefc  vss  sg13_lv_nmos w=0.3u  l=0.5u
XUGC1P  ugatec1  trimb1   dacrefc  vdd  sg13_lv_pmos w=0.3u  l=0.5u
XUGC1L  ugatec1  trimb1   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XUGC2N  ugatec2  trim2    dacrefc  vss  sg13_lv_nmos w=0.3u  l=0.5u
XUGC2P  ugatec2  trimb2   dacrefc  vdd  sg13_lv_pmos w=0.3u  l=0.5u
XUGC2L  ugatec2  trimb2   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XUGC3N  ugatec3  trim3    dacrefc  vss  sg13_lv_nmos w=0.3u  l=0.5u
XUGC3P  ugatec3  trimb3   dacrefc  vdd  sg13_lv_pmos w=0.3u  l=0.5u
XUGC3L  ugatec3  trimb3   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u

* units and switches
XDACCEN vbp      pdb      dacsumc  vss  sg13_lv_nmos w=8u    l=0.5u  ng=4
XUCF    dcf      dacrefc  vss      vss  sg13_lv_nmos w=84u   l=0.5u  ng=21
XSCF    dacsumc  dacgatec dcf      vss  sg13_lv_nmos w=21u   l=1u    ng=21
XUC0    dc0      ugatec0  vss      vss  sg13_lv_nmos w=8u    l=0.5u  ng=2
XSC0    dacsumc  tgatec0  dc0      vss  sg13_lv_nmos w=2u    l=1u    ng=2
XUC1    dc1      ugatec1  vss      vss  sg13_lv_nmos w=16u   l=0.5u  ng=4
XSC1    dacsumc  tgatec1  dc1      vss  sg13_lv_nmos w=4u    l=1u    ng=4
XUC2    dc2      ugatec2  vss      vss  sg13_lv_nmos w=32u   l=0.5u  ng=8
XSC2    dacsumc  tgatec2  dc2      vss  sg13_lv_nmos w=8u    l=1u    ng=8
XUC3    dc3      ugatec3  vss      vss  sg13_lv_nmos w=64u   l=0.5u  ng=16
XSC3    dacsumc  tgatec3  dc3      vss  sg13_lv_nmos w=16u   l=1u    ng=16

* off units pulled to vdd
* An off unit has its drain pulled to vdd, so its switch sees a negative VGS.
* At ff and 85 C the units sit about 0.1 V above vss, and a switch held at
* VGS = 0 passed 8 % of its unit current. The pull-ups carry only leakage
* now that the off units' gates are held at vss.
XPC0EN   dc0      trim0    puc0     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPC0PDEN puc0     pd       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPC1EN   dc1      trim1    puc1     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPC1PDEN puc1     pd       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPC2EN   dc2      trim2    puc2     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPC2PDEN puc2     pd       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPC3EN   dc3      trim3    puc3     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPC3PDEN puc3     pd       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u

* vbp reference
XDBP    vbp      vbp      vdd      vdd  sg13_lv_pmos w=2u    l=0.5u
XOFFBP  vbp      pdb      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.5u

* ------------------------------------------------------------------------------
* I_R DAC, vtp and vtn = 1 uA x (0.7 + code/15), units of 1/15 uA
* ------------------------------------------------------------------------------
* Same structure as the core DAC, fed 1 uA from the I_R multiplier, with 10.5
* fixed units (XUH is the half unit) and 1, 2, 4 and 8 switched ones. The unit
* gate line is charged by 1 uA alone after enable, so its area is kept small.
* With units of 1/30 uA at 1u/2u it held vtp and vtn off until 75 ns after pd
* fell at ss and -20 C, and the enable time was 230 ns.

XCREF   dacgate  pgate    vdd      vdd  sg13_lv_pmos w=0.68u l=1u
XCASREF dacgate  dacgate  dacref   vss  sg13_lv_nmos w=7.5u  l=1u    ng=15
XDREF   dacref   dacref   vss      vss  sg13_lv_nmos w=15u   l=1u    ng=15
XOFFREF dacgate  pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u
XOFFRR  dacref   pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u

XTG0N   tgate0   trim0    dacgate  vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG0P   tgate0   trimb0   dacgate  vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTG0L   tgate0   trimb0   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG1N   tgate1   trim1    dacgate  vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG1P   tgate1   trimb1   dacgate  vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTG1L   tgate1   trimb1   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG2N   tgate2   trim2    dacgate  vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG2P   tgate2   trimb2   dacgate  vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTG2L   tgate2   trimb2   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG3N   tgate3   trim3    dacgate  vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG3P   tgate3   trimb3   dacgate  vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTG3L   tgate3   trimb3   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u

* unit gates
XUG0N   ugate0   trim0    dacref   vss  sg13_lv_nmos w=0.3u  l=0.5u
XUG0P   ugate0   trimb0   dacref   vdd  sg13_lv_pmos w=0.3u  l=0.5u
XUG0L   ugate0   trimb0   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XUG1N   ugate1   trim1    dacref   vss  sg13_lv_nmos w=0.3u  l=0.5u
XUG1P   ugate1   trimb1   dacref   vdd  sg13_lv_pmos w=0.3u  l=0.5u
XUG1L   ugate1   trimb1   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XUG2N   ugate2   trim2    dacref   vss  sg13_lv_nmos w=0.3u  l=0.5u
XUG2P   ugate2   trimb2   dacref   vdd  sg13_lv_pmos w=0.3u  l=0.5u
XUG2L   ugate2   trimb2   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u
XUG3N   ugate3   trim3    dacref   vss  sg13_lv_nmos w=0.3u  l=0.5u
XUG3P   ugate3   trimb3   dacref   vdd  sg13_lv_pmos w=0.3u  l=0.5u
XUG3L   ugate3   trimb3   vss      vss  sg13_lv_nmos w=0.3u  l=0.5u

XDACEN  vtp      pdb      dacsum   vss  sg13_lv_nmos w=1u    l=0.5u
XUF     df       dacref   vss      vss  sg13_lv_nmos w=10u   l=1u    ng=10
XUH     dh       dacref   vss      vss  sg13_lv_nmos w=0.5u  l=1u
XSF     dacsum   dacgate  df       vss  sg13_lv_nmos w=5u    l=1u    ng=10
XSH     dacsum   dacgate  dh       vss  sg13_lv_nmos w=0.3u  l=1.2u
XU0     d0       ugate0   vss      vss  sg13_lv_nmos w=1u    l=1u
XS0     dacsum   tgate0   d0       vss  sg13_lv_nmos w=0.5u  l=1u
XU1     d1       ugate1   vss      vss  sg13_lv_nmos w=2u    l=1u    ng=2
XS1     dacsum   tgate1   d1       vss  sg13_lv_nmos w=1u    l=1u    ng=2
XU2     d2       ugate2   vss      vss  sg13_lv_nmos w=4u    l=1u    ng=4
XS2     dacsum   tgate2   d2       vss  sg13_lv_nmos w=2u    l=1u    ng=4
XU3     d3       ugate3   vss      vss  sg13_lv_nmos w=8u    l=1u    ng=8
XS3     dacsum   tgate3   d3       vss  sg13_lv_nmos w=4u    l=1u    ng=8

* off units pulled to vdd
XPR0EN   d0       trim0    pur0     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPR0PDEN pur0     pd       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPR1EN   d1       trim1    pur1     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPR1PDEN pur1     pd       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPR2EN   d2       trim2    pur2     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPR2PDEN pur2     pd       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPR3EN   d3       trim3    pur3     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XPR3PDEN pur3     pd       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.5u

* vtp reference
XDTP    vtp      vtp      vdd      vdd  sg13_lv_pmos w=4u    l=2u
XOFFTP  vtp      pdb      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.5u

* vtp boost in the window
* The net holds the diode and the core's four copies and settles with a time
* constant of about 40 ns near its level. While the window is open, the DAC
* reference takes eight times its current and seven more diodes join XDTP,
* so vtp sits at its final level for every code. At ss, -20 C and code 8 it
* came within 5 mV of its level 65 ns after pd fell, against 190 ns without
* the boost. The bank's source switch is wide so that its drop stays small.
XCREFB  crefb    pgate    vdd      vdd  sg13_lv_pmos w=4.76u l=1u
XCREFBS dacgate  settleb  crefb    vdd  sg13_lv_pmos w=1u    l=0.13u
XDTPB   vtp      vtp      tpbank   vdd  sg13_lv_pmos w=28u   l=2u    ng=7
XDTPBS  tpbank   settleb  vdd      vdd  sg13_lv_pmos w=20u   l=0.13u ng=4

* vtn reference, 1:1 copy of vtp
* The diode XCTNC keeps the copy's VSD near the vtp diode's at every supply.
* Without it vtn ran 2 % above vtp at 1.2 V.
XCTN    vtnc     vtp      vdd      vdd  sg13_lv_pmos w=4u    l=2u
XCTNC   vtn      vtn      vtnc     vdd  sg13_lv_pmos w=4u    l=0.5u
XDTN    vtn      vtn      vss      vss  sg13_lv_nmos w=4u    l=4u
XOFFTN  vtn      pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u

* ------------------------------------------------------------------------------
* vcm level
* ------------------------------------------------------------------------------
* The pair replica carries a vbp copy, so its VGS follows the pair's through
* the code and the core law, and the tail VDS holds while the pair VGS rises
* about 70 mV from code 0 to 15. It stands on an rppd drop in place of a
* saturated tail, whose VDS would be set by mirror error alone. About 70 % of
* the drop current is an untrimmed I_R multiplier copy, so the tail VDS moves
* only from 0.14 to 0.18 V over the codes (tt) and rises with temperature
* like the tail's VDsat.

XCMSRC  cmlevel  vbp      vdd      vdd  sg13_lv_pmos w=1u    l=0.5u
XCMPAIR cmlevel  cmlevel  cmtail   vss  sg13_lv_nmos w=0.98u l=0.13u
XCMDROP cmtail   pgate    vdd      vdd  sg13_lv_pmos w=12u   l=1u    ng=2
XCMTAIL cmtail   vss      vss           rppd         w=0.5u  l=16u
XCMOFF1 cmlevel  pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u

* folding node floor in the window
* The vcm driver's loop stays closed in the window. While vcm is below its
* level the folding node fell to 0 V, took 30 to 45 ns to climb back to the
* sink's gate voltage through its RC, and vcm overshot 60 to 100 mV (ss,
* -20 C). A follower keeps the node above a replica of the sink at about a
* third of its working density (0.3 uA), where it passes about 0.1 uA. The
* replica runs only in the window.
XFLSW   flsrc    settleb  vdd      vdd  sg13_lv_pmos w=1u    l=0.13u
XFLSRC  flgate   pgate    flsrc    vdd  sg13_lv_pmos w=1u    l=4u
XFLTOP  flgate   flgate   flmid    vss  sg13_lv_nmos w=4u    l=0.13u
XFLBOT  flmid    flmid    vss      vss  sg13_lv_nmos w=1u    l=0.13u
XFLOFF  flgate   settleb  vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XFLOOR  vdd      flgate   cmfold   vss  sg13_lv_nmos w=4u    l=0.13u

xcmdrv  vdd vss pd pdb pgate ngate boostb cmlevel vcm cmfold cmfold  level_driver

* ------------------------------------------------------------------------------
* vcmb level
* ------------------------------------------------------------------------------
* Follower replica at the follower's own density (5.1 uA/um, l=0.13u) with
* its source on an rppd drop of 0.30 V, so the body effect matches. The
* source also feeds the driver's level shift (2.5 uA), so only the replica's
* share is halved.

* 2.5 uA for the driver and 2.3 uA for the replica
XCBSRC  cblevel  pgate    vdd      vdd  sg13_lv_pmos w=4u    l=1u
* Half the replica current against the followers' 120 uA. Width and resistor
* are set at tt for the old output level (0.39 V).
XCBFOLR cblevel  cblevel  cbsrc    vss  sg13_lv_nmos w=0.88u l=0.13u
XCBRES  cbsrc    vss      vss           rppd         w=0.5u  l=211u
XCBOFF1 cblevel  pd       vss      vss  sg13_lv_nmos w=0.5u  l=0.5u

* The vcmb driver takes no boost, so its boost input is tied off. Its load
* charges from the pull-up within the window. Boosted, its sink gate held
* 0.6 V when the window closed, and vcmb fell 0.3 V below its level and took
* about 150 ns to return at ss and -20 C.
xcbdrv  vdd vss pd pdb pgate ngate vdd    cblevel vcmb cbfold cbfold  level_driver

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XPPDB   pdb      vss                    cparasitic   c=10f
XPVBN   vbn      vss                    cparasitic   c=5f
XPVBP   vbp      vss                    cparasitic   c=5f
XPVTN   vtn      vss                    cparasitic   c=5f
XPVTP   vtp      vss                    cparasitic   c=5f
XPSET   settle   vss                    cparasitic   c=10f
XPSETB  settleb  vss                    cparasitic   c=10f

.ends bias

* ------------------------------------------------------------------------------
* Level driver
* ------------------------------------------------------------------------------
* Super source follower for vcm and vcmb. The folding node and the sink gate
* are separate ports, tied in the bias block, so that the stability bench can
* break the loop at the sink gate.

.subckt level_driver vdd vss pd pdb pgate ngate boostb level out fold sinkgate

* level shift by one PMOS VSG
XSHR    level   shift   shift   vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2
XSHK    shift   ngate   shmid   vss  sg13_lv_nmos w=1u    l=1u
XSHEN   shmid   pdb     vss     vss  sg13_lv_nmos w=1u    l=0.5u

* super source follower
* The follower runs at twice the shift device's current and width, so both
* stand at one density and the folding node slews at 5 uA. Its current is
* taken from the sink's share of the pull-up, so the supply is unchanged.
XFOL    fold    shift   out     vdd  sg13_lv_pmos w=16u   l=0.5u  ng=4
XFOK    fold    ngate   vss     vss  sg13_lv_nmos w=2u    l=1u
XSNK    out     sinkgate vss    vss  sg13_lv_nmos w=10u   l=0.13u ng=4
* The pull-up carries 20 uA. At 5 uA it could not hold the output against the
* coupling networks after the window, and vcmb settled 0.14 V below its level
* at ss and -20 C. The vcm driver needs it too: with 5 uA there the macro
* settled in 260 ns at ss and -20 C.
XSUP    out     pgate   supmid  vdd  sg13_lv_pmos w=16u   l=1u    ng=4
XSUEN   supmid  pd      vdd     vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2

* window boost; the vcmb driver has its boost switch tied off
XBST    boost   pgate   vdd     vdd  sg13_lv_pmos w=72u   l=0.5u  ng=12
XBSW    out     boostb  boost   vdd  sg13_lv_pmos w=10u   l=0.13u ng=4

* boost sink, twelve times the sink, switched with the boost
* The loop sinks the boost current, so vcm holds its level in the window and
* the sink's gate stands near its working point when the boost ends. Held at
* vbn instead, the gate stood 0.14 V above it and vcm stepped when the window
* closed (ss, -20 C). The inverter is sized so that the boost sink turns
* off with the boost switch. In the vcmb driver both stay off.
XBINP   sinkon  boostb  vdd     vdd  sg13_lv_pmos w=1u    l=0.25u
XBINN   sinkon  boostb  vss     vss  sg13_lv_nmos w=2u    l=0.13u
XBSNK   out     sinkgate bsnkmid vss sg13_lv_nmos w=120u  l=0.13u ng=48
XBSNKS  bsnkmid sinkon  vss     vss  sg13_lv_nmos w=40u   l=0.13u ng=8

XC      out     vss                  cap_cmim     w=30u   l=30u
XPOUT   out     vss                  cparasitic   c=14f

* Series RC at the folding node, 20.8 kohm and 340 fF. Without it the fold
* and output poles sat together and the margin was 14 to 28 degrees.
XRZ     fold    zero    vss          rppd         w=0.5u  l=40u
XCZ     zero    vss                  cap_cmim     w=15u   l=15u

* driver off
XOFF2   shift   pdb     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.5u
XOFF3   fold    pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.5u
XOFF4   out     pd      vss     vss  sg13_lv_nmos w=2u    l=0.13u

.ends level_driver
