# Synthetic resonances for the f0 / signed-Q code: ideal bandpass k*s*w0/(s^2 + s*w0/Q + w0^2),
# swept over the given span and points; the answers are the parameters themselves.
# A negative Q (right-half-plane poles, an oscillating resonator) has the same magnitude as +Q
# and must come back negative (design review, R2).

[[case]]
name = "q40"
f0 = 16.0e6
q = 40.0
span = [14.0e6, 18.0e6]
points = 801

[[case]]
name = "q_minus_30"
f0 = 15.7e6
q = -30.0
span = [14.0e6, 18.0e6]
points = 801

[[case]]
name = "q20_log_sweep"
f0 = 16.4e6
q = 20.0
span = [10.0e6, 25.0e6]
points = 1201
log = true

[[case]]
name = "q55_with_delay"      # a 2 ns delay tilts the phase: the fit must hold within its tolerance
f0 = 16.0e6
q = 55.0
span = [15.0e6, 17.0e6]
points = 801
delay_s = 2.0e-9
q_tol = 0.03
