v {xschem version=3.4.7 file_version=1.2 lna_tb, written by xschem/testbench.py}
G {}
K {}
V {}
S {}
E {}
T {SUPPLY} -60 -90 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p1 sig_type=std_logic lab=vboard}
C {devices/gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {devices/capa.sym} 140 0 0 0 {name=Cboard value="\{board_decoupling\}" m=1}
C {devices/lab_pin.sym} 140 -30 0 0 {name=p3 sig_type=std_logic lab=vboard}
C {devices/gnd.sym} 140 30 0 0 {name=l4 lab=GND}
C {devices/res.sym} 280 0 0 0 {name=Rlead value="\{lead_resistance\}" m=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=p5 sig_type=std_logic lab=vboard}
C {devices/lab_pin.sym} 280 30 0 0 {name=p6 sig_type=std_logic lab=lead}
C {devices/ind.sym} 420 0 0 0 {name=Llead value="\{lead_inductance\}" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=p7 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 420 30 0 0 {name=p8 sig_type=std_logic lab=vdd}
T {POWER-DOWN LOW} -60 170 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 260 0 0 {name=Vpd value="0"}
C {devices/lab_pin.sym} 0 230 0 0 {name=p9 sig_type=std_logic lab=pd}
C {devices/gnd.sym} 0 290 0 0 {name=l10 lab=GND}
T {SOURCE} -60 430 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 520 0 0 {name=Vsrc value="dc 0 ac 1"}
C {devices/lab_pin.sym} 0 490 0 0 {name=p11 sig_type=std_logic lab=src}
C {devices/gnd.sym} 0 550 0 0 {name=l12 lab=GND}
C {devices/res.sym} 140 520 0 0 {name=Rsrc value="\{source_resistance\}" m=1}
C {devices/lab_pin.sym} 140 490 0 0 {name=p13 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 140 550 0 0 {name=p14 sig_type=std_logic lab=pri}
T {IDEAL BALUN} -60 690 0 0 0.3 0.3 {}
C {devices/vcvs.sym} 0 780 0 0 {name=Ebalp value="\{balun_ratio/2\}"}
C {devices/lab_pin.sym} 0 750 0 0 {name=p15 sig_type=std_logic lab=balp}
C {devices/gnd.sym} 0 810 0 0 {name=l16 lab=GND}
C {devices/lab_pin.sym} -40 760 0 0 {name=p17 sig_type=std_logic lab=pri}
C {devices/gnd.sym} -40 800 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} 140 780 0 0 {name=Vbalp value="0"}
C {devices/lab_pin.sym} 140 750 0 0 {name=p19 sig_type=std_logic lab=balp}
C {devices/lab_pin.sym} 140 810 0 0 {name=p20 sig_type=std_logic lab=secp}
C {devices/vcvs.sym} 280 780 0 0 {name=Ebaln value="\{-balun_ratio/2\}"}
C {devices/lab_pin.sym} 280 750 0 0 {name=p21 sig_type=std_logic lab=baln}
C {devices/gnd.sym} 280 810 0 0 {name=l22 lab=GND}
C {devices/lab_pin.sym} 240 760 0 0 {name=p23 sig_type=std_logic lab=pri}
C {devices/gnd.sym} 240 800 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} 420 780 0 0 {name=Vbaln value="0"}
C {devices/lab_pin.sym} 420 750 0 0 {name=p25 sig_type=std_logic lab=baln}
C {devices/lab_pin.sym} 420 810 0 0 {name=p26 sig_type=std_logic lab=secn}
C {devices/cccs.sym} 560 780 0 0 {name=Fbalp value="\{balun_ratio/2\}" vnam=Vbalp}
C {devices/lab_pin.sym} 560 750 0 0 {name=p27 sig_type=std_logic lab=pri}
C {devices/gnd.sym} 560 810 0 0 {name=l28 lab=GND}
C {devices/cccs.sym} 700 780 0 0 {name=Fbaln value="\{-balun_ratio/2\}" vnam=Vbaln}
C {devices/lab_pin.sym} 700 750 0 0 {name=p29 sig_type=std_logic lab=pri}
C {devices/gnd.sym} 700 810 0 0 {name=l30 lab=GND}
C {devices/vcvs.sym} 840 780 0 0 {name=Eopen value="\{balun_ratio\}"}
C {devices/lab_pin.sym} 840 750 0 0 {name=p31 sig_type=std_logic lab=open}
C {devices/gnd.sym} 840 810 0 0 {name=l32 lab=GND}
C {devices/lab_pin.sym} 800 760 0 0 {name=p33 sig_type=std_logic lab=src}
C {devices/gnd.sym} 800 800 0 0 {name=l34 lab=GND}
T {INPUT NETWORK, POSITIVE HALF} -60 950 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1040 0 0 {name=Cdcp value="\{dc_block\}" m=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=p35 sig_type=std_logic lab=secp}
C {devices/lab_pin.sym} 0 1070 0 0 {name=p36 sig_type=std_logic lab=dcp}
C {devices/res.sym} 140 1040 0 0 {name=Rdcp value="\{dc_block_loss\}" m=1}
C {devices/lab_pin.sym} 140 1010 0 0 {name=p37 sig_type=std_logic lab=dcp}
C {devices/lab_pin.sym} 140 1070 0 0 {name=p38 sig_type=std_logic lab=lbp}
C {devices/ind.sym} 280 1040 0 0 {name=Llbp value="\{base_inductor\}" m=1}
C {devices/lab_pin.sym} 280 1010 0 0 {name=p39 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 280 1070 0 0 {name=p40 sig_type=std_logic lab=rlbp}
C {devices/res.sym} 420 1040 0 0 {name=Rlbp value="\{base_inductor_loss\}" m=1}
C {devices/lab_pin.sym} 420 1010 0 0 {name=p41 sig_type=std_logic lab=rlbp}
C {devices/lab_pin.sym} 420 1070 0 0 {name=p42 sig_type=std_logic lab=wip}
C {devices/ind.sym} 560 1040 0 0 {name=Lwip value="\{input_bondwire\}" m=1}
C {devices/lab_pin.sym} 560 1010 0 0 {name=p43 sig_type=std_logic lab=wip}
C {devices/lab_pin.sym} 560 1070 0 0 {name=p44 sig_type=std_logic lab=rwip}
C {devices/res.sym} 700 1040 0 0 {name=Rwip value="\{input_bondwire_loss\}" m=1}
C {devices/lab_pin.sym} 700 1010 0 0 {name=p45 sig_type=std_logic lab=rwip}
C {devices/lab_pin.sym} 700 1070 0 0 {name=p46 sig_type=std_logic lab=inp}
C {devices/capa.sym} 840 1040 0 0 {name=Cpp value="\{pad_capacitance\}" m=1}
C {devices/lab_pin.sym} 840 1010 0 0 {name=p47 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 840 1070 0 0 {name=p48 sig_type=std_logic lab=rcpp}
C {devices/res.sym} 980 1040 0 0 {name=Rcpp value="\{pad_capacitance_loss\}" m=1}
C {devices/lab_pin.sym} 980 1010 0 0 {name=p49 sig_type=std_logic lab=rcpp}
C {devices/gnd.sym} 980 1070 0 0 {name=l50 lab=GND}
T {INPUT NETWORK, NEGATIVE HALF} -60 1210 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1300 0 0 {name=Cdcn value="\{dc_block\}" m=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=p51 sig_type=std_logic lab=secn}
C {devices/lab_pin.sym} 0 1330 0 0 {name=p52 sig_type=std_logic lab=dcn}
C {devices/res.sym} 140 1300 0 0 {name=Rdcn value="\{dc_block_loss\}" m=1}
C {devices/lab_pin.sym} 140 1270 0 0 {name=p53 sig_type=std_logic lab=dcn}
C {devices/lab_pin.sym} 140 1330 0 0 {name=p54 sig_type=std_logic lab=lbn}
C {devices/ind.sym} 280 1300 0 0 {name=Llbn value="\{base_inductor\}" m=1}
C {devices/lab_pin.sym} 280 1270 0 0 {name=p55 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 280 1330 0 0 {name=p56 sig_type=std_logic lab=rlbn}
C {devices/res.sym} 420 1300 0 0 {name=Rlbn value="\{base_inductor_loss\}" m=1}
C {devices/lab_pin.sym} 420 1270 0 0 {name=p57 sig_type=std_logic lab=rlbn}
C {devices/lab_pin.sym} 420 1330 0 0 {name=p58 sig_type=std_logic lab=win}
C {devices/ind.sym} 560 1300 0 0 {name=Lwin value="\{input_bondwire\}" m=1}
C {devices/lab_pin.sym} 560 1270 0 0 {name=p59 sig_type=std_logic lab=win}
C {devices/lab_pin.sym} 560 1330 0 0 {name=p60 sig_type=std_logic lab=rwin}
C {devices/res.sym} 700 1300 0 0 {name=Rwin value="\{input_bondwire_loss\}" m=1}
C {devices/lab_pin.sym} 700 1270 0 0 {name=p61 sig_type=std_logic lab=rwin}
C {devices/lab_pin.sym} 700 1330 0 0 {name=p62 sig_type=std_logic lab=inn}
C {devices/capa.sym} 840 1300 0 0 {name=Cpn value="\{pad_capacitance\}" m=1}
C {devices/lab_pin.sym} 840 1270 0 0 {name=p63 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 840 1330 0 0 {name=p64 sig_type=std_logic lab=rcpn}
C {devices/res.sym} 980 1300 0 0 {name=Rcpn value="\{pad_capacitance_loss\}" m=1}
C {devices/lab_pin.sym} 980 1270 0 0 {name=p65 sig_type=std_logic lab=rcpn}
C {devices/gnd.sym} 980 1330 0 0 {name=l66 lab=GND}
T {EMITTER BONDWIRES} -60 1470 0 0 0.3 0.3 {}
C {devices/ind.sym} 0 1560 0 0 {name=Lwep value="\{emitter_bondwire\}" m=1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=p67 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 0 1590 0 0 {name=p68 sig_type=std_logic lab=wep}
C {devices/ind.sym} 140 1560 0 0 {name=Lwen value="\{emitter_bondwire\}" m=1}
C {devices/lab_pin.sym} 140 1530 0 0 {name=p69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 140 1590 0 0 {name=p70 sig_type=std_logic lab=wen}
C {devices/res.sym} 280 1560 0 0 {name=Rwep value="\{emitter_bondwire_loss\}" m=1}
C {devices/lab_pin.sym} 280 1530 0 0 {name=p71 sig_type=std_logic lab=wep}
C {devices/gnd.sym} 280 1590 0 0 {name=l72 lab=GND}
C {devices/res.sym} 420 1560 0 0 {name=Rwen value="\{emitter_bondwire_loss\}" m=1}
C {devices/lab_pin.sym} 420 1530 0 0 {name=p73 sig_type=std_logic lab=wen}
C {devices/gnd.sym} 420 1590 0 0 {name=l74 lab=GND}
T {MIXER LOAD} -60 1730 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1820 0 0 {name=Cpinp value="\{mixer_shunt\}" m=1}
C {devices/lab_pin.sym} 0 1790 0 0 {name=p75 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 0 1850 0 0 {name=l76 lab=GND}
C {devices/capa.sym} 140 1820 0 0 {name=Cmixp value="\{mixer_coupling\}" m=1}
C {devices/lab_pin.sym} 140 1790 0 0 {name=p77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 140 1850 0 0 {name=p78 sig_type=std_logic lab=mixp}
C {devices/res.sym} 280 1820 0 0 {name=Rmixp value="\{mixer_resistance\}" m=1}
C {devices/lab_pin.sym} 280 1790 0 0 {name=p79 sig_type=std_logic lab=mixp}
C {devices/gnd.sym} 280 1850 0 0 {name=l80 lab=GND}
C {devices/capa.sym} 420 1820 0 0 {name=Cpinn value="\{mixer_shunt\}" m=1}
C {devices/lab_pin.sym} 420 1790 0 0 {name=p81 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 420 1850 0 0 {name=l82 lab=GND}
C {devices/capa.sym} 560 1820 0 0 {name=Cmixn value="\{mixer_coupling\}" m=1}
C {devices/lab_pin.sym} 560 1790 0 0 {name=p83 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 560 1850 0 0 {name=p84 sig_type=std_logic lab=mixn}
C {devices/res.sym} 700 1820 0 0 {name=Rmixn value="\{mixer_resistance\}" m=1}
C {devices/lab_pin.sym} 700 1790 0 0 {name=p85 sig_type=std_logic lab=mixn}
C {devices/gnd.sym} 700 1850 0 0 {name=l86 lab=GND}
C {lna.sym} 1400 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=p87 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p88 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1360 100 0 0 {name=p89 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 1400 100 0 0 {name=p90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=p91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1520 20 0 1 {name=p92 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=p93 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1440 100 0 0 {name=l94 lab=GND}
C {devices/lab_pin.sym} 1280 40 0 0 {name=p95 sig_type=std_logic lab=pd}
C {devices/code_shown.sym} 1300 400 0 0 {name=MODELS only_toplevel=true value="tcleval(
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerDIO.lib dio_tt
.include $::MODELS_NGSPICE/sg13g2_bondpad.lib
.include [file normalize [xschem get current_dirname]/../build/bench.param]
)"}
C {devices/code_shown.sym} 1300 700 0 0 {name=ANALYSIS only_toplevel=true value="
.temp 27
.param vdd = 2.5
.csparam f0 = \{f0\}
.control
set num_threads=1
op
let idd_ma = -1000 * i(Vdd)
echo idd_ma = $&idd_ma
ac lin 1 $&f0 $&f0
let frequency_ghz = real(frequency) / 1e9
let s11 = 2 * v(pri) / v(src) - 1
let s11_db = db(s11)
let gain = (v(outp) - v(outn)) / v(open)
let gain_db = db(gain)
let gain_phase_deg = 180 / pi * cph(gain)
echo frequency_ghz = $&frequency_ghz
echo s11_db = $&s11_db
echo gain_db = $&gain_db
echo gain_phase_deg = $&gain_phase_deg
.endc
"}
