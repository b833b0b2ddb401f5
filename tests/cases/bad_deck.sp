deliberately broken deck: a test case of the runner (an unknown subcircuit)
V1 a 0 1
X1 a 0 no_such_cell
.op
.end
