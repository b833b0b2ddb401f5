# DDC pin access before global routing
# Ask for one access point a pin, not three: pin access is about ten times faster and detailed
# routing still converges. The detailed router reuses these points (-no_pin_access in config.mk).
rename pin_access stock_pin_access
proc pin_access { args } {
  stock_pin_access -min_access_points 1 {*}$args
}
