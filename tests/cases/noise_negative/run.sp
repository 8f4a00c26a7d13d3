* noise bench case: a run folder with one negative channel noise
.include cells.spice
X1 rx en wake vdd 0 scrfi_rx
.end
