* Thermal noise of an rppd and of a fully-on hv transmission gate
.lib PDK_MODELS/cornerMOShv.lib mos_tt
.lib PDK_MODELS/cornerRES.lib res_typ
.temp 27
Vdd vdd 0 3.3
Vbias mid 0 1.35
Iac 0 a dc 0 ac 1
xr a mid mid rppd w=1u l=7u b=0
Iac2 0 b dc 0 ac 1
xn b vdd mid 0 sg13_hv_nmos w=20u l=0.45u ng=4
xp b 0 mid vdd sg13_hv_pmos w=40u l=0.4u ng=8
.control
ac lin 1 1meg 1meg
let resistance = real(v(a))
let switch = real(v(b))
print resistance switch
noise v(a) Iac lin 1 1meg 1meg
let resistor_noise = onoise_spectrum
print resistor_noise
noise v(b) Iac2 lin 1 1meg 1meg
let switch_noise = onoise_spectrum
print switch_noise
.endc
.end
