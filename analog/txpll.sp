* Transmit clock PLL, upper level

* Detector, pumps and filter
.subckt txpll_front ref fb en preset_en preset_sel1 preset_sel0 icp2 icp1 icp0 vint vprop vdd vss
xpfd ref fb up upb dn dnb vdd vss pfd
xbias ibias_int ibias_prop en vdd vss pump_bias
xint upb dn en vint ibias_int vdd vss cp_int
xprop up upb dn dnb icp2 icp1 icp0 en vprop ibias_prop vdd vss cp_prop
xlpf vint vprop preset_en preset_sel1 preset_sel0 vdd vss lpf
.ends txpll_front

* Oscillator, dividers and output buffer
.subckt txpll_osc vint vprop band5 band4 band3 band2 band1 band0 ndiv1 ndiv0 osc ck4 fb clkp clkn vdd vddosc vss
xring vint vprop band5 band4 band3 band2 band1 band0 osc vddosc vss ring
xtspc osc ck4 vdd vss div_tspc
xcount ck4 ndiv1 ndiv0 fb vdd vss div_count
xbuf osc clkp clkn vdd vss outbuf
.ends txpll_osc

* Whole PLL
.subckt txpll ref clkp clkn ck4 fb en preset_en preset_sel1 preset_sel0 band5 band4 band3 band2 band1 band0
+ icp2 icp1 icp0 ndiv1 ndiv0 vint vprop vdd vddosc vss
xfront ref fb en preset_en preset_sel1 preset_sel0 icp2 icp1 icp0 vint vprop vdd vss txpll_front
xosc vint vprop band5 band4 band3 band2 band1 band0 ndiv1 ndiv0 osc ck4 fb clkp clkn vdd vddosc vss txpll_osc
.ends txpll
