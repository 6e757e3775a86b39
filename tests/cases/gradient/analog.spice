* the analog top: the core and an undrawn buffer
.subckt gadring_analog VDD VSS A Z
xcore VDD VSS A y gadring_core
xbz VDD VSS y Z gadring_buf
.ends gadring_analog
