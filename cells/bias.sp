* bias placeholder (to be written)
.subckt bias idac ilad iota vcm vocm vcmq vdda vss
.ends bias
