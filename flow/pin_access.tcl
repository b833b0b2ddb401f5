# DDC pin access before global routing
# Ask for one access point a pin, not three: with three, pin access took 75 s on one thread here,
# with one 7 s, and detailed routing still converged in four passes. The detailed router reuses
# these points (-no_pin_access in config.mk).
rename pin_access stock_pin_access
proc pin_access { args } {
  stock_pin_access -min_access_points 1 {*}$args
}
