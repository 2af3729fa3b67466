rx_pad_tb  pad capacitance and leakage
* ==========================================================================
* rx_pad_tb.sp  pad capacitance and leakage
* ==========================================================================

.include header.spice
.include cells/rx_pad.sp

* --------------------------------------------------------------------------
* supplies and probe
* --------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vprobe  pad   0     dc 0.45 ac 1
Xpad    pad   core  vdd  0  rx_pad

.control
op
let leak_na = -i(Vprobe)*1e9
print leak_na

ac lin 8 1e9 8e9
let c = -imag(i(Vprobe))/(2*pi*frequency)
meas ac c_1g find c at=1e9
meas ac c_8g find c at=8e9
let c_1g_ff = c_1g*1e15
let c_8g_ff = c_8g*1e15
print c_1g_ff c_8g_ff
.endc

.end
