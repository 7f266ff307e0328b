* gm_bit: one bit of a Nauta inverter transconductor array.
* A pseudo-differential pair of inverters (inp -> outp, inn -> outn, each
* inverting); series source switches gate the bit, so an off bit leaves its
* drains on the output node and the output capacitance does not follow the code.
* Every kit device carries m = the bit's unit count: one mismatch draw a bit,
* with sigma scaled by 1/sqrt(m W L).
* Unit (one inverter, m = 1): about 45 nA at its trip point on the tuned rail
* (the rail sets VDDT so that a replica of 22 units draws 1 uA from IREF);
* gm about 1.0 uS (0.92 at ss 70 C, 1.15 at ff -10 C), from the unit sweep
* of the sizes below at tt/ss/ff, -10/27/70 C (doc/failures.md, entry 1).
* Ports: en is the bit enable at VDD level (1 = on), enb its complement.
* The damping array (gm_array6) has its own weaker bit, gm2_bit, with the
* same PMOS-to-NMOS ratio, so every transconductor trips at VCM.
.subckt gm_bit inp inn outp outn en enb vddt vss units=1
* positive side
* NMOS source switch: W0.3/L0.13 at Vgs = VDD is about 1.5 kohm a unit,
* under 0.1 mV at 45 nA (budget 5 mV).
XNSP sp en vss vss sg13_lv_nmos w=0.3u l=0.13u m={units}
* Two W0.15/L10 in series (L 20 um): W/L 1/133 puts the NMOS near IC 6 at
* 45 nA (gm/I 9.5 /V at tt), for unit gm matching and a small large-signal gm
* change; L 10 um is the model's limit, so the length is made by the stack.
XNA1 nap inp sp vss sg13_lv_nmos w=0.15u l=10u m={units}
XNB1 outp inp nap vss sg13_lv_nmos w=0.15u l=10u m={units}
* PMOS W0.6/L10 (IC about 2.5): three times the plan's W0.2 balances the
* inverter, so VDDT at 45 nA is 0.96 V at ss -10 C (W0.2 needed 1.05 V and
* left the IREF mirror no saturation margin at 1.14 V).
XP1 outp inp tp vddt sg13_lv_pmos w=0.6u l=10u m={units}
* PMOS source switch: W0.3/L0.13 with Vsg = VDDT (0.65 V at ff 70 C) is
* under 25 kohm a unit, about 1 mV at 45 nA. N-well on VDDT.
XPSP tp enb vddt vddt sg13_lv_pmos w=0.3u l=0.13u m={units}
* negative side: the same devices
XNSN sn en vss vss sg13_lv_nmos w=0.3u l=0.13u m={units}
XNA2 nan inn sn vss sg13_lv_nmos w=0.15u l=10u m={units}
XNB2 outn inn nan vss sg13_lv_nmos w=0.15u l=10u m={units}
XP2 outn inn tn vddt sg13_lv_pmos w=0.6u l=10u m={units}
XPSN tn enb vddt vddt sg13_lv_pmos w=0.3u l=0.13u m={units}
.ends gm_bit
