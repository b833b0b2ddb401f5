* capbank_bit -- one bit of the trim bank: a TG at the a end, n unit MIMs from the internal node m
* to b. Ports: a b t tb vddd vss (t = 1, tb = 0: the bit is in). Parameters n, wp, wn: see capbank.sp.
* (bottom plate, MINUS, on m: its substrate parasitic is hidden while the bit is off)
.subckt capbank_bit a b t tb vddd vss n=1 wp=0.3u wn=0.15u
xmps a tb m vddd sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2u))}  ; carries the upper part of the swing
xmns a t m vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2u))}     ; carries the lower part
xcu b m cap_cmim w=1.2u l=1.2u m={n}                          ; n identical units
.ends capbank_bit
