* One bit of a trim bank
.subckt capbank_bit a b t tb vddd vss cw=1.2u cl=1.2u wp=0.3u wd=0.15u
* a: switched end, a virtual ground X; b: plain end; t = 1, tb = 0: the bit is in
* cw, cl: the MIM; wp: switch width; wd: dummy width
* The PMOS sits in its own n-well tied to a, not to vddd: no body effect, and both junctions of m
* lie across the switch, so an off bit's junction adds a capacitance of the bank's own kind in
* series with its MIM rather than a load from b to ground.
xmps a tb m a sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2u))}   ; Vsg = X_cm ~0.72 V when on: an NMOS would see 0.36 V at 1.08 V
xmpd a a m a sg13_lv_pmos w={wd} l=0.13u ng={max(1,floor(wd/2u))}    ; always off: adds junction and overlap of m to a only
xcb b m cap_cmim w={cw} l={cl}                                         ; one MIM of the bit's whole area, bottom plate on m
.ends capbank_bit
