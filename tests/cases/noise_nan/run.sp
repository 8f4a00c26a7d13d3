* noise bench case: a run folder whose channel noise reads NaN at one frequency
.include cells.spice
X1 rx en wake vdd 0 scrfi_rx
.end
