* Two transistors for the area count
.subckt block a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=4 nf=1 asej={ 4 * 27n*34n*(floor( 1 /2)+1)} adej={ 4 * 27n*34n*floor(( 1 +1)/2)} psej={68n*(floor( 1 /2)+1)+ 4 * 27n*(2- 1 +2*floor( 1 /2))} pdej={68n*floor(( 1 +1)/2)+ 4 * 27n*( 1 -2*floor( 1 /2))}
N2 b a vdd vdd pmos_lvt l=20n nfin=2 nf=3 m=2 asej={ 2 * 27n*34n*(floor( 3 /2)+1)} adej={ 2 * 27n*34n*floor(( 3 +1)/2)} psej={68n*(floor( 3 /2)+1)+ 2 * 27n*(2- 3 +2*floor( 3 /2))} pdej={68n*floor(( 3 +1)/2)+ 2 * 27n*( 3 -2*floor( 3 /2))}
C1 a vss 1f
.ends
