cal_switch_tb  series resistance, capacitance and calibration short
* ==========================================================================
* cal_switch_tb.sp  cal switch resistance, capacitance and short
* ==========================================================================

.include header.spice
.include cells/cal_switch.sp

* --------------------------------------------------------------------------
* supplies and levels
* --------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vlow    low   0     0
Vhigh   high  0     {vdd}
Vcm     vcm   0     0.45

* --------------------------------------------------------------------------
* series resistance, cal=0, 10 mV across each gate at 0.45 V
* --------------------------------------------------------------------------
Vrip    rip   0     0.455
Vrop    rop   0     0.445
Vrin    rin   0     0.455
Vron    ron   0     0.445
Xron    rip rin rop ron low vcm vdd 0 cal_switch

* --------------------------------------------------------------------------
* short, cal=1, outputs held 10 mV apart about vcm
* --------------------------------------------------------------------------
Vsip    sip   0     0.45
Vsin    sin   0     0.45
Vsop    sop   0     0.455
Vson    son   0     0.445
Xshort  sip sin sop son high vcm vdd 0 cal_switch

* --------------------------------------------------------------------------
* tie to vcm, cal=1, outp held 10 mV above vcm, outn open
* --------------------------------------------------------------------------
Vtip    tip   0     0.45
Vtin    tin   0     0.45
Vtop    top   0     0.46
Xtie    tip tin top ton high vcm vdd 0 cal_switch

* --------------------------------------------------------------------------
* capacitance at inp, outputs open, both cal levels
* --------------------------------------------------------------------------
Vcip    cip   0     dc 0.45 ac 1
Vcin    cin   0     0.45
Xcon    cip cin cop con low vcm vdd 0 cal_switch
Vdip    dip   0     dc 0.45 ac 1
Vdin    din   0     0.45
Xcoff   dip din dop don high vcm vdd 0 cal_switch

.control
op
let ron_p_ohm = -0.01/i(Vrip)
let ron_n_ohm = -0.01/i(Vrin)
let rshort_diff_ohm = -0.01/i(Vsop)
let rshort_vcm_ohm = -0.01/i(Vtop)
print ron_p_ohm ron_n_ohm rshort_diff_ohm rshort_vcm_ohm

ac lin 8 1e9 8e9
let con = -imag(i(Vcip))/(2*pi*frequency)
let coff = -imag(i(Vdip))/(2*pi*frequency)
meas ac c_on find con at=8e9
meas ac c_off find coff at=8e9
let c_on_ff = c_on*1e15
let c_off_ff = c_off*1e15
print c_on_ff c_off_ff
.endc

.end
