* counter with a three-stage fb driver, for the driver's extraction
.param cwire_div_count=0.15f
.subckt div_count ck4 ndiv1 ndiv0 fb vdd vss
Nterminal_output_up tcb tc vdd vdd pmos_lvt nfin=1 l=20n
Nterminal_output_down tcb tc vss vss nmos_lvt nfin=1 l=20n
Nfb_input_pull_up fb_buffer1 tcb vdd vdd pmos_lvt nfin=2 l=20n
Nfb_input_pull_down fb_buffer1 tcb vss vss nmos_lvt nfin=2 l=20n
Nfb_middle_pull_up fb_buffer2 fb_buffer1 vdd vdd pmos_lvt nfin=6 l=20n
Nfb_middle_pull_down fb_buffer2 fb_buffer1 vss vss nmos_lvt nfin=6 l=20n
Nfb_pull_up fb fb_buffer2 vdd vdd pmos_lvt nfin=8 l=20n
Nfb_pull_down fb fb_buffer2 vss vss nmos_lvt nfin=8 l=20n
* wire loads
Cwire0 ck4 vss {cwire_div_count}
Cwire1 fb vss {cwire_div_count}
Cwire2 tcb vss {cwire_div_count}
Cwire3 fb_buffer1 vss {cwire_div_count}
Cwire4 fb_buffer2 vss {cwire_div_count}
.ends div_count
.subckt div_tspc in ck4 vdd vss
Nfb_stray ck4 in vdd vdd pmos_lvt nfin=1 l=20n
.ends div_tspc
