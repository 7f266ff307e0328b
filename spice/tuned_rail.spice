* tuned_rail: the tuned supply VDDT of every inverter of the IP, and VCM.
* IREF (1 uA sunk from the pin) -> PMOS mirror -> replica of 22 unit inverters
* (one gm_bit units=11, switches on, all signal ports tied): the replica's top
* node VREF is the rail target, its in=out node is VCM. Two matched NMOS source
* followers shift VREF and VDDT down into a five-transistor OTA with an NMOS
* pair, which drives a PMOS pass device from VDD onto VDDT. Compensation is a
* shunt capacitor on the pass gate (dominant pole); VDDT has its own
* decoupling. The rail's own current from VDD: about 4.8 uA, IREF's 1 uA
* included (rail_loop, schematic, every corner).
*
* tuned_rail_core exposes the OTA output (og) and the pass gate (pg) as two
* pins so that the loop bench can break the loop between them; tuned_rail,
* the block the IP uses, joins them (same devices, no element between).
*
* Ports: vdd vss iref vddt vcm (og pg on the core only).

.subckt tuned_rail_core vdd vss iref vddt vcm og pg
* --- reference mirror (PMOS, from VDD) --------------------------------------
* W8/L8 x8 (W/L 8): weak inversion at 1 uA (IC about 0.1-0.2), so the
* replica feed saturates with VDD - VDDT = 0.18 V at ss -10 C, and L 8 um keeps
* the change from VDD 1.14 to 1.26 V under 1% (replica_vdd_err_pct).
* Finger width 8 um: the models hold W <= 10 um, so width is added by m=.
XMPD iref iref vdd vdd sg13_lv_pmos w=8u l=8u m=8
* replica feed, 1:1
XMPR vref iref vdd vdd sg13_lv_pmos w=8u l=8u m=8
* bias branch, 1:1, into the NMOS bias diode
XMPB nb iref vdd vdd sg13_lv_pmos w=8u l=8u m=8
* --- replica: 22 unit inverters at 1 uA / 22 = 45.5 nA -----------------------
* switches on (en = VDD, enb = VSS) as in the arrays; n-well on VREF.
XREP vcm vcm vcm vcm vdd vss vref vss gm_bit units=11
* VREF filter, 2.4 pF: with the replica's conductance (about 15 uS) a corner
* near 1 MHz; small enough for start-up (1 uA charges it 0.4 V a us).
XCR vref vss cap_cmim w=40u l=40u
* --- NMOS bias: 1 uA diode, 0.5 uA follower sinks, 0.5 uA OTA tail ----------
* unit W8/L4 at 0.5 uA: IC about 0.5, Vdsat about 0.12 V, so the tail stays
* saturated with its node at 0.2 V (ff 70 C, 66 mV spare); L 4 um for the
* ratio.
XMNB nb nb vss vss sg13_lv_nmos w=8u l=4u m=2
XMNS1 a nb vss vss sg13_lv_nmos w=8u l=4u m=1
XMNS2 b nb vss vss sg13_lv_nmos w=8u l=4u m=1
XMNT t nb vss vss sg13_lv_nmos w=8u l=4u m=1
* --- matched level shift (R1): NMOS source followers, drains on VDD ---------
* W8/L4 at 0.5 uA: the shift (Vgs with body effect) is 0.32 V at ss -10 C
* (pair gates at 0.64 V), 0.24 V at tt, 0.17 V at ff 70 C; L 4 um and one
* layout for the match (their mismatch is part of the rail's offset).
XMF1 vdd vref a vss sg13_lv_nmos w=8u l=4u m=1
XMF2 vdd vddt b vss sg13_lv_nmos w=8u l=4u m=1
* --- five-transistor OTA ----------------------------------------------------
* NMOS pair: each side two W2/L10 in series (L 20 um) at 0.25 uA (gm about
* 3 uS, which sets the unity gain with Cc; a W8 pair loads the followers and
* cost 15 deg at light load). The kit's NMOS gives gm/gds only about 45 at
* L 4 um and 55 at L 10 um (Vds 0.4 V); the stack doubles it, and the OTA's
* gain with it. VDDT's follower on the diode side, so VDDT rising raises the
* pass gate.
XMN1 x b n1 vss sg13_lv_nmos w=2u l=10u m=1
XMN1S n1 b t vss sg13_lv_nmos w=2u l=10u m=1
XMN2 og a n2 vss sg13_lv_nmos w=2u l=10u m=1
XMN2S n2 a t vss sg13_lv_nmos w=2u l=10u m=1
* PMOS mirror load W4/L4: Vsg about 0.45 V at ss -10 C leaves the pair
* 0.3 V of Vds; its diode level is near the pass gate's working level.
XMP1 x x vdd vdd sg13_lv_pmos w=4u l=4u m=1
XMP2 og x vdd vdd sg13_lv_pmos w=4u l=4u m=1
* --- pass device -------------------------------------------------------------
* W10/L0.2 x8 (80 um): at ss -10 C it carries 200 uA with 30 mV across it at
* Vsg 0.69 V; the OTA can pull the gate to VSS, so the dropout at the heavy
* load (160 uA) is 7 mV. At the working point (0.18 V across it) the gate
* sits near 0.59 V. L 0.2 um keeps the gate capacitance small.
XMPP vddt pg vdd vdd sg13_lv_pmos w=10u l=0.2u m=8
* --- compensation and decoupling (cap_cmim, 1.5 fF/um2) -----------------------
* Cc 6 pF on the pass gate (to VDD, its AC reference): the dominant pole; the
* loop's unity gain 0.2-0.35 MHz, below the VDDT pole at light load (about
* 1.5 MHz: the loads' own capacitance on VDDT is several times Cd).
XCC pg vdd cap_cmim w=63u l=63u
* VDDT decoupling 15 pF: the VDDT pole above the unity gain at light load,
* and charge for the arrays' switching.
XCD vddt vss cap_cmim w=100u l=100u
* --- estimated wire loads ----------------------------------------------------
Xw1 vddt vss cparasitic c=20f
Xw2 pg vss cparasitic c=5f
Xw3 vref vss cparasitic c=5f
Xw4 vcm vss cparasitic c=5f
Xw5 og vss cparasitic c=2f
Xw6 a vss cparasitic c=2f
Xw7 b vss cparasitic c=2f
Xw8 x vss cparasitic c=2f
.ends tuned_rail_core

.subckt tuned_rail vdd vss iref vddt vcm
X0 vdd vss iref vddt vcm pg pg tuned_rail_core
.ends tuned_rail
