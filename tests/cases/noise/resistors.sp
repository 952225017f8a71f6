* noise bench case: three resistors and a poly resistor across tp and tn
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.options sparse

.subckt pair a b
r1 a b 2k
.ends pair

.subckt line a b
r1 a b 1k
.ends line

.subckt varactor a b
xgate a b 0 rppd w=1u l=6.9u
.ends varactor

xpair tp tn pair
xline tp tn line
xvaractor tp tn varactor
rtune tp tn 4k
ctank tp tn 100f
rground tn 0 1meg

iin tn tp dc 0 ac 1

.control
op
noise v(tp, tn) iin lin 1 70e9 70e9 1
echo "BEGIN tank"
print all
echo "END tank"
destroy all
.endc
.end
