a plain divider: a test case of the runner
V1 a 0 1.2
R1 a b 1k
R2 b 0 2k
.control
op
echo "vb = $&v(b)"
.endc
.end
