* montile bias splitter bench
* Load each output with a stacked NMOS diode as the pump and regulator take it
xdut ibias pump reg vdd 0 bias
vdd vdd 0 {vdd}
iin vdd ibias 10u
vpump pump pumpd 0
vreg reg regd 0
Nlp1 pumpd pumpd pumpm 0 nmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Nlp2 pumpm pumpd 0 0 nmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Nlr1 regd regd regm 0 nmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Nlr2 regm regd 0 0 nmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
.control
op
let pump_ua = i(vpump)*1e6
let reg_ua = i(vreg)*1e6
let error_pct = 100*max(abs(pump_ua-10), abs(reg_ua-10))/10
echo "pump_ua = $&pump_ua"
echo "reg_ua = $&reg_ua"
echo "error_pct = $&error_pct"
echo montile run complete
.endc
.end
