* one fully-on switch across EN2B and VSS
.subckt scrfi_rx RX EN WAKE VDD VSS
XMSW EN2B EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 mult=1 m=1
.ends scrfi_rx
