VBE of one npn13G2 unit at the collector current of the letter's Q1 unit

.lib cornerHBT.lib hbt_typ
.temp 27

* DIODE-CONNECTED UNIT
Vbase base 0 0.6
Vcollector base collector 0
xq1 collector base 0 0 npn13G2 Nx=1 le=0.9u we=0.07u

.control
dc Vbase 0.4 0.9 0.0005
meas dc vbe_at_ic find v(base) when i(Vcollector)=0.69e-6
let vbe1 = vbe_at_ic
print vbe1
.endc

.end
