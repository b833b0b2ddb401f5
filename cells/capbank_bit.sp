* capbank_bit -- one bit of a trim bank: one MIM of the bit's area from b to the internal node m,
* and a PMOS switch from m to a. Ports: a b t tb vddd vss (t = 1, tb = 0: the bit is in).
* Parameters: cw, cl = the MIM's width and length (one cap_cmim of the bit's whole area, not n
*   unit MIMs: fewer devices for extraction; capbank computes cw, cl from the bit's capacitance,
*   area and perimeter terms, so every bit holds its exact share); wp = switch width.
* The switch end a is a virtual ground X in both banks (CM ~0.72 V, a few mV of signal): the
* switch carries no signal swing, so its R_on is the same at every amplitude (review R3, V4).
* PMOS only, in its own n-well tied to a (X), not to vddd:
*   - no body effect: |Vth| ~0.53 V at ss -40 C against Vsg = X_cm ~0.72 V (an NMOS would see
*     Vgs = vddd - X_cm = 0.36 V at 1.08 V and stay off);
*   - both junctions of m sit across the switch (m to well = a), so an off bit's junction joins
*     its own MIM in series between b and a, a small capacitance of the bank's own kind, not a
*     load from b (Y) to ground. Every bit has the same width per fF in both banks, so that share
*     is the same in the C_n and C_p banks and their ratio holds. What still loads b when the
*     bit is off is the gate overlap of m (gate at a static rail): ~0.3 fF/um.
*   - the well's capacitance to the substrate hangs on a (X), in the drawn resonator's extraction.
* Bottom plate (MINUS) on m: while the bit is off it hangs on the switch, not on b.
.subckt capbank_bit a b t tb vddd vss cw=1.2u cl=1.2u wp=0.3u wd=0.15u
xmps a tb m a sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2u))}   ; on: gate 0 V, Vsg = X_cm; off: gate vddd
xmpd a a m a sg13_lv_pmos w={wd} l=0.13u ng={max(1,floor(wd/2u))}    ; dummy, always off: junction and overlap of m to a only
xcb b m cap_cmim w={cw} l={cl}                                         ; the bit's capacitance, one MIM
.ends capbank_bit
