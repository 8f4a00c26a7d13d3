# A limits file whose one corner names a process the kit does not have (nokit):
# cuasize characterise must stop before any run and write nothing.
kind = "analog"
kit = "sky130"

[[corner]]
name = "nokit_27"
process = "nokit"
vdd = 3.3
temp = 27
