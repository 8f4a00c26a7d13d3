"""cuasize: sizes the SCRFI wake receiver scrfi_rx, renders its netlist, writes its layout Tcl."""

__version__ = "0.1.0"
