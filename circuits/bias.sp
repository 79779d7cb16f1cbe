* ------------------------------------------------------------------------------
* bias.sp  beta-multiplier bias, trim DAC, drivers and settle window
* ------------------------------------------------------------------------------

.subckt bias vdd vss pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp vcm vcmb settle settleb

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------

XPDBP   pdb     pd      vdd     vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2
XPDBN   pdb     pd      vss     vss  sg13_lv_nmos w=2u    l=0.5u

* ------------------------------------------------------------------------------
* Beta multiplier, 20 uA a branch
* ------------------------------------------------------------------------------
* The pair runs in moderate inversion (gm/ID about 14, 2.2 uA/um at l=1u, tt
* table), which gives IB slightly steeper than PTAT. Shrinking the pair W/L
* (with rsource shortened to hold 20 uA) moves the law towards constant-gm,
* widening it or raising K moves it towards n phi_t ln(K) / R.

XMN1    ngate   ngate   vss     vss  sg13_lv_nmos w=8u    l=1u    ng=2
XMN2    ndrain  ngate   nsource vss  sg13_lv_nmos w=32u   l=1u    ng=8
XMN2EN  pgate   pdb     ndrain  vss  sg13_lv_nmos w=2u    l=0.5u
XRS     nsource vss     vss          rppd         w=1u    l=15.7u
XMP1    ngate   pgate   vdd     vdd  sg13_lv_pmos w=16u   l=1u    ng=4
XMP2    pgate   pgate   vdd     vdd  sg13_lv_pmos w=16u   l=1u    ng=4

* multiplier off
* XMN2EN stacks a second off device under pgate. XMN2 alone leaked 0.45 uA at
* ff, 1.32 V and 85 C.
XOFFP   pgate   pdb     vdd     vdd  sg13_lv_pmos w=1u    l=0.5u
XOFFN   ngate   pd      vss     vss  sg13_lv_nmos w=1u    l=0.5u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Node kick is set high in power-down and at power-up (held by the coupling cap
* and the keeper), pulls pgate down until ngate conducts, then latches low so
* that the start-up carries no current while the bias runs. The clamp holds the
* zero state while kick is high, because the multiplier has a loop gain of K
* at leakage level and would otherwise start by itself.

XCKICK  vdd     kick                 cap_cmim     w=16u   l=16u
XPKICK  kick    vss                  cparasitic   c=4f
XCRUN   running vss                  cap_cmim     w=8u    l=8u
XSET    kick    pdb     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.5u
XKEEP   kick    running vdd     vdd  sg13_lv_pmos w=0.15u l=4u
XSENSE  kick    ngate   sensemid vss sg13_lv_nmos w=3u    l=1u
XSENSEN sensemid pdb    vss     vss  sg13_lv_nmos w=3u    l=0.5u
XRUNP   running kick    vdd     vdd  sg13_lv_pmos w=1u    l=0.5u
XRUNN   running kick    vss     vss  sg13_lv_nmos w=0.5u  l=0.5u
XCLAMP  ngate   kick    vss     vss  sg13_lv_nmos w=0.15u l=4u

* start-up path
XKICK   pgate   kick    kickoff vss  sg13_lv_nmos w=2u    l=0.5u
XKICKEN kickoff pdb     vss     vss  sg13_lv_nmos w=1u    l=1u

* ------------------------------------------------------------------------------
* Settle one-shot
* ------------------------------------------------------------------------------
* The window opens with pdb and closes about 50 ns after the multiplier reports
* running, so a slow supply ramp also gets a full window.

XRDYP   idle    running vdd     vdd  sg13_lv_pmos w=1u    l=0.5u
XRDYN   idle    running vss     vss  sg13_lv_nmos w=0.5u  l=0.5u
XRDLY   idle    delay   vss          rppd         w=0.5u  l=100u
XCDLY   delay   vss                  cap_cmim     w=26u   l=26u
XPDLY    delay   vss                  cparasitic   c=10f
XD1P    delayb  delay   vdd     vdd  sg13_lv_pmos w=1u    l=0.5u
XD1N    delayb  delay   vss     vss  sg13_lv_nmos w=0.5u  l=0.5u
XD2P    open    delayb  vdd     vdd  sg13_lv_pmos w=1u    l=0.5u
XD2N    open    delayb  vss     vss  sg13_lv_nmos w=0.5u  l=0.5u

* window gate
XWP1    settleb pdb     vdd     vdd  sg13_lv_pmos w=2u    l=0.5u
XWP2    settleb open    vdd     vdd  sg13_lv_pmos w=2u    l=0.5u
XWN1    settleb pdb     wmid    vss  sg13_lv_nmos w=0.5u  l=1u
XWN2    wmid    open    vss     vss  sg13_lv_nmos w=0.5u  l=1u
XSETP   settle  settleb vdd     vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2
XSETN   settle  settleb vss     vss  sg13_lv_nmos w=2u    l=0.5u

* boost enable, held off while the kick is active
XBSTP1  boostb  settle  vdd     vdd  sg13_lv_pmos w=1u    l=0.5u
XBSTP2  boostb  running vdd     vdd  sg13_lv_pmos w=1u    l=0.5u
XBSTN1  boostb  settle  bstmid  vss  sg13_lv_nmos w=0.5u  l=1u
XBSTN2  bstmid  running vss     vss  sg13_lv_nmos w=0.5u  l=1u

* ------------------------------------------------------------------------------
* IB references
* ------------------------------------------------------------------------------
* The vbp copy is cascoded from cmlevel, which puts its drain near the ngate
* level. Uncascoded it ran 11 % high from DIBL.

XCBN    vbn     pgate   vdd     vdd  sg13_lv_pmos w=8u    l=1u    ng=2
XDBN    vbn     vbn     vss     vss  sg13_lv_nmos w=5u    l=0.26u
XOFFBN  vbn     pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.5u

XCBP    vbpcas  ngate   vss     vss  sg13_lv_nmos w=4u    l=1u
XCBPC   vbp     cblevel vbpcas  vss  sg13_lv_nmos w=4u    l=0.13u ng=1
XDBP    vbp     vbp     vdd     vdd  sg13_lv_pmos w=2u    l=0.5u
XOFFBP  vbp     pdb     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.5u

* ------------------------------------------------------------------------------
* Trim DAC, 0.25 uA units
* ------------------------------------------------------------------------------
* Units of 1u x 1u sit near gm/ID 22 (0.25 uA/um, tt table). The series switch
* of each unit is also its cascode: its gate swings between vss and dacgate,
* one switch VGS above the reference diode, so every unit drain sits at the
* reference VGS. Without it DIBL in weak inversion adds about 40 %.

XCREF   dacgate pgate   vdd     vdd  sg13_lv_pmos w=4u    l=1u
XCASREF dacgate dacgate dacref  vss  sg13_lv_nmos w=20u   l=0.5u  ng=20
XDREF   dacref  dacref  vss     vss  sg13_lv_nmos w=20u   l=1u    ng=20
XOFFREF dacgate pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.5u

* code switch drive from the dacgate rail
XTB0P   trimb0  trim0   vdd     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTB0N   trimb0  trim0   vss     vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG0P   tgate0  trimb0  dacgate vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTG0N   tgate0  trimb0  vss     vss  sg13_lv_nmos w=0.3u  l=0.5u
XTB1P   trimb1  trim1   vdd     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTB1N   trimb1  trim1   vss     vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG1P   tgate1  trimb1  dacgate vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTG1N   tgate1  trimb1  vss     vss  sg13_lv_nmos w=0.3u  l=0.5u
XTB2P   trimb2  trim2   vdd     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTB2N   trimb2  trim2   vss     vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG2P   tgate2  trimb2  dacgate vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTG2N   tgate2  trimb2  vss     vss  sg13_lv_nmos w=0.3u  l=0.5u
XTB3P   trimb3  trim3   vdd     vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTB3N   trimb3  trim3   vss     vss  sg13_lv_nmos w=0.3u  l=0.5u
XTG3P   tgate3  trimb3  dacgate vdd  sg13_lv_pmos w=0.3u  l=0.5u
XTG3N   tgate3  trimb3  vss     vss  sg13_lv_nmos w=0.3u  l=0.5u

* units and switches
XDACEN  vtp     pdb     dacsum  vss  sg13_lv_nmos w=1u    l=0.5u
XUFIX   dfix    dacref  vss     vss  sg13_lv_nmos w=12u   l=1u    ng=12
XSFIX   dacsum    dacgate dfix    vss  sg13_lv_nmos w=12u   l=0.5u  ng=12
XU0     d0      dacref  vss     vss  sg13_lv_nmos w=1u    l=1u    ng=1
XS0     dacsum    tgate0  d0      vss  sg13_lv_nmos w=1u    l=0.5u  ng=1
XU1     d1      dacref  vss     vss  sg13_lv_nmos w=2u    l=1u    ng=2
XS1     dacsum    tgate1  d1      vss  sg13_lv_nmos w=2u    l=0.5u  ng=2
XU2     d2      dacref  vss     vss  sg13_lv_nmos w=4u    l=1u    ng=4
XS2     dacsum    tgate2  d2      vss  sg13_lv_nmos w=4u    l=0.5u  ng=4
XU3     d3      dacref  vss     vss  sg13_lv_nmos w=8u    l=1u    ng=8
XS3     dacsum    tgate3  d3      vss  sg13_lv_nmos w=8u    l=0.5u  ng=8

* ------------------------------------------------------------------------------
* I_R references
* ------------------------------------------------------------------------------
* The vtn copy is 5 % narrower than the vtp diode to offset its larger VSD at
* tt. A cascode from the vtp side has no headroom at ss and 1.08 V.

XDTP    vtp     vtp     vdd     vdd  sg13_lv_pmos w=12u   l=0.5u  ng=2
XOFFTP  vtp     pdb     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.5u

XCTN    vtn     vtp     vdd     vdd  sg13_lv_pmos w=11.4u l=0.5u  ng=2
XDTN    vtn     vtn     vss     vss  sg13_lv_nmos w=2u    l=1u
XOFFTN  vtn     pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.5u

* ------------------------------------------------------------------------------
* vcm level
* ------------------------------------------------------------------------------
* The pair replica (5.1 uA/um at l=0.13u, gm/ID 16, tt table) stands on an
* rppd drop of 0.16 V in place of a saturated tail, whose VDS would be set by
* mirror error alone. The drop is PTAT like the tail's VDsat.

XCMSRC  cmlevel pgate   vdd     vdd  sg13_lv_pmos w=6u    l=1u
XCMPAIR cmlevel cmlevel cmtail  vss  sg13_lv_nmos w=0.98u l=0.13u
XCMTAIL cmtail  vss     vss          rppd         w=0.5u  l=60u
XCMOFF1 cmlevel pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.5u

xcmdrv  vdd vss pd pdb pgate ngate boostb cmlevel vcm cmfold cmfold  level_driver

* ------------------------------------------------------------------------------
* vcmb level
* ------------------------------------------------------------------------------
* Follower replica at the follower's own density (5.1 uA/um, l=0.13u) with
* its source on an rppd drop of 0.30 V, so the body effect matches.

XCBSRC  cblevel pgate   vdd     vdd  sg13_lv_pmos w=6u    l=1u
XCBFOLR cblevel cblevel cbsrc   vss  sg13_lv_nmos w=0.98u l=0.13u
XCBRES  cbsrc   vss     vss          rppd         w=0.5u  l=115u
XCBOFF1 cblevel pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.5u

xcbdrv  vdd vss pd pdb pgate ngate boostb cblevel vcmb cbfold cbfold  level_driver

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XPPDB    pdb     vss                  cparasitic   c=10f
XPVBN    vbn     vss                  cparasitic   c=5f
XPVBP    vbp     vss                  cparasitic   c=5f
XPVTN    vtn     vss                  cparasitic   c=5f
XPVTP    vtp     vss                  cparasitic   c=5f
XPSET    settle  vss                  cparasitic   c=10f
XPSETB   settleb vss                  cparasitic   c=10f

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
XFOL    fold    shift   out     vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2
XFOK    fold    ngate   vss     vss  sg13_lv_nmos w=1u    l=1u
XSNK    out     sinkgate vss    vss  sg13_lv_nmos w=10u   l=0.13u ng=4
XSUP    out     pgate   supmid  vdd  sg13_lv_pmos w=4u    l=1u
XSUEN   supmid  pd      vdd     vdd  sg13_lv_pmos w=2u    l=0.5u

* window boost
XBST    boost   pgate   vdd     vdd  sg13_lv_pmos w=72u   l=0.5u  ng=12
XBSW    out     boostb  boost   vdd  sg13_lv_pmos w=10u   l=0.13u ng=4

XC      out     vss                  cap_cmim     w=30u   l=30u
XPOUT   out     vss                  cparasitic   c=14f

* driver off
XOFF2   shift   pdb     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.5u
XOFF3   fold    pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.5u
XOFF4   out     pd      vss     vss  sg13_lv_nmos w=2u    l=0.13u

.ends level_driver
