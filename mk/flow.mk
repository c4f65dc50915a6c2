.PHONY: flow

flow:
	tclsh flow/rom_trim.tcl
