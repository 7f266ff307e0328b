* gm2_bit: one bit of the damping transconductor gm2 (gm_array6).
* The unit inverter (gm_bit) with both devices made weaker by the same factor,
* so that the bit trips where the unit trips (VCM); its damping unit u2 is
* about 0.62 u by W/L (the current, and gm at the same trip point, scale with it).
* Why not the unit with a narrow PMOS (the first cut, W0.2): that trips high;
* at the node's common mode each unit sank about 29 nA more than it sourced,
* V1 sat 5-9 mV under VCM, and the output buffer (fed from V1) gained 3-6%
* more than at VCM, which the Q step turned into Q 3-6% under the peak gain;
* gm3 (inputs on V1) also drifted from gm1 (inputs on the pins, at VCM).
* NMOS: three W0.15/L10 in series and a W0.15/L2 at the bottom (L 32 um
* against the unit's 20: W/L 0.62 of the unit's); PMOS W0.375/L10 (0.62 of the
* unit's W0.6/L10). PMOS over NMOS W/L is the unit's 8, so the bit trips
* with the unit: V1 and V2 sit within 1.3 mV of VCM at every corner at QCODE
* 32 (bench filter_ac, v1_cm and v2_cm against vcm). The L2 device sits at the
* stack's triode end, a small part of its length, so the stack keeps the
* unit's long-channel trip. The 0.62 (not the first cut's 0.63 with a narrow
* PMOS, nor 2/3 with three L10 alone) puts Q(QCODE 32) at the trimmed code at
* 2.58 (fast, code 63) to 3.24 (slow, code 90), inside 2.5-3.5 (hand AC runs
* of the top at the code where V1's phase crosses zero at 500 kHz; three L10
* alone gave 2.47 at fast).
* Ports as gm_bit: en is the enable at VDD level (1 = on), enb its complement.
.subckt gm2_bit inp inn outp outn en enb vddt vss units=1
* positive side
* source switches: the unit's (under 1 mV at the bit's 28 nA)
XNSP sp en vss vss sg13_lv_nmos w=0.3u l=0.13u m={units}
XND1 nzp inp sp vss sg13_lv_nmos w=0.15u l=2u m={units}      ; the stack's last 2 um (L 32 um in all)
XNA1 nap inp nzp vss sg13_lv_nmos w=0.15u l=10u m={units}
XNB1 nbp inp nap vss sg13_lv_nmos w=0.15u l=10u m={units}
XNC1 outp inp nbp vss sg13_lv_nmos w=0.15u l=10u m={units}
XP1 outp inp tp vddt sg13_lv_pmos w=0.375u l=10u m={units}    ; W/L 8 times the NMOS stack's, as in the unit
XPSP tp enb vddt vddt sg13_lv_pmos w=0.3u l=0.13u m={units}
* negative side: the same devices
XNSN sn en vss vss sg13_lv_nmos w=0.3u l=0.13u m={units}
XND2 nzn inn sn vss sg13_lv_nmos w=0.15u l=2u m={units}
XNA2 nan inn nzn vss sg13_lv_nmos w=0.15u l=10u m={units}
XNB2 nbn inn nan vss sg13_lv_nmos w=0.15u l=10u m={units}
XNC2 outn inn nbn vss sg13_lv_nmos w=0.15u l=10u m={units}
XP2 outn inn tn vddt sg13_lv_pmos w=0.375u l=10u m={units}
XPSN tn enb vddt vddt sg13_lv_pmos w=0.3u l=0.13u m={units}
.ends gm2_bit
