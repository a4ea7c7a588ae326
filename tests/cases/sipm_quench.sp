* Bench SiPM quench for n lumped cells, anode held at its nominal level
.include ../../bench/sipm.spice
.param n=1
Vcathode cathode 0 32.35
Vanode anode 0 1.35
xfire cathode anode sipm_fire n={n} tphoton=10n
xquiet cathode anode sipm_quiet n={400-n}
.control
tran 1p 400n 0 20p
meas tran charge integ i(Vanode) from=0 to=400n
meas tran fast integ i(Vanode) from=0 to=10.5n
let state = v(xfire.on)[length(time)-1]
let current = i(Vanode)[length(time)-1]
echo "latch = $&state"
echo "charge = $&charge"
echo "fast = $&fast"
echo "current = $&current"
.endc
.end
