# Inputs the model must refuse, each an edit of model_ideal.params or of a good command line.
# expect: text the error message must contain (it names the parameter).

[[params]]
name = "q_zero"
set = { q = "0" }
expect = "q = 0 refused"

[[params]]
name = "q_negative"
set = { q = "-20" }
expect = "q = -20 refused"

[[params]]
name = "missing"
drop = ["kick_v"]
expect = "kick_v"

[[params]]
name = "unknown"
add = ["kick_mv = 3e-3"]
expect = "unknown parameter kick_mv"

[[params]]
name = "garbled_unit"
set = { iu3_a = "6.5uA" }
expect = "iu3_a = '6.5uA' is not a number"

[[params]]
name = "garbled_empty_exponent"
set = { t_d_s = "2e" }
expect = "t_d_s = '2e' is not a number"

[[params]]
name = "repeated"
add = ["thr2_v = -0.1"]
expect = "thr2_v given twice"

[[params]]
name = "no_equals"
add = ["pulse_s 7.8e-9"]
expect = "expected 'name = value'"

[[params]]
name = "pulse_past_period"
set = { t_d_s = "9e-9" }
expect = "t_d_s"

[[plusargs]]
name = "missing_seed"
drop = "seed"
expect = "+seed= is missing"

[[plusargs]]
name = "garbled_amp"
set = { amp = "0.4V" }
expect = "+amp = '0.4V' is not a number"

[[plusargs]]
name = "garbled_count"
set = { n = "12x" }
expect = "+n = '12x' is not a count"
