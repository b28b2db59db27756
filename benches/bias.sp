* montile bias splitter bench
* Load each output with the input stack of the block it feeds: the pump's Nbias_cascode over
* Nbias_sink, and the regulator's N1 over N2
xdut ibias pump reg vdd 0 bias
vdd vdd 0 {vdd}
iin vdd ibias 10u
vpump pump pumpd 0
vreg reg regd 0
Npump_cascode pumpd pumpd pumpm 0 nmos_lvt l=20n nfin=14 nf=4 asej={14*27n*34n*(floor(4/2)+1)} adej={14*27n*34n*floor((4+1)/2)} psej={68n*(floor(4/2)+1)+14*27n*(2-4+2*floor(4/2))} pdej={68n*floor((4+1)/2)+14*27n*(4-2*floor(4/2))}
Npump_sink pumpm pumpd 0 0 nmos_lvt l=20n nfin=6 nf=3 asej={6*27n*34n*(floor(3/2)+1)} adej={6*27n*34n*floor((3+1)/2)} psej={68n*(floor(3/2)+1)+6*27n*(2-3+2*floor(3/2))} pdej={68n*floor((3+1)/2)+6*27n*(3-2*floor(3/2))}
Nregulator_top regd regd regm 0 nmos_lvt l=20n nfin=4 nf=2 asej={4*27n*34n*(floor(2/2)+1)} adej={4*27n*34n*floor((2+1)/2)} psej={68n*(floor(2/2)+1)+4*27n*(2-2+2*floor(2/2))} pdej={68n*floor((2+1)/2)+4*27n*(2-2*floor(2/2))}
Nregulator_bottom regm regd 0 0 nmos_lvt l=20n nfin=4 nf=2 asej={4*27n*34n*(floor(2/2)+1)} adej={4*27n*34n*floor((2+1)/2)} psej={68n*(floor(2/2)+1)+4*27n*(2-2+2*floor(2/2))} pdej={68n*floor((2+1)/2)+4*27n*(2-2*floor(2/2))}
Cpump pump 0 {0.15f*cap_spread}
Cpumpm pumpm 0 {0.15f*cap_spread}
Creg reg 0 {0.15f*cap_spread}
Cregm regm 0 {0.15f*cap_spread}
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
