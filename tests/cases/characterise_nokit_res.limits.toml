# A limits file whose one corner names a resistor corner the kit does not have (nokit):
# cuasize characterise must stop before any run and write nothing.
kind = "analog"
kit = "sky130"

[[corner]]
name = "nokit_res_27"
process = "tt"
vdd = 3.3
temp = 27
res = "nokit"
cap = "high"
