* deck with an unknown model
X1 a 0 nokit_resistor
V1 a 0 1
.control
op
print v(a)
.endc
.end
