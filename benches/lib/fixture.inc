* the filter as the chip uses it
.include ../../spice/eista.spice
.include drive.inc
