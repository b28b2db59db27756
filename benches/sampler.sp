* Sampler bench

* Supply
vdd vdd 0 {vdd}

* Two-inverter drivers give ref and fb real edges
.subckt bench_inverter a y vdd vss fins=1
Np y a vdd vdd pmos_lvt l=20n nfin={fins} nf=1 asej={1*34n*fins*27n} adej={1*34n*fins*27n} psej={1*68n+1*fins*27n} pdej={1*68n+1*fins*27n}
Nn y a vss vss nmos_lvt l=20n nfin={fins} nf=1 asej={1*34n*fins*27n} adej={1*34n*fins*27n} psej={1*68n+1*fins*27n} pdej={1*68n+1*fins*27n}
.ends
vref ref_source 0 pulse(0 {vdd} 2.000e-09 2e-11 2e-11 1.9800e-09 4e-09)
xref1 ref_source ref_inverted vdd 0 bench_inverter fins=1
xref2 ref_inverted ref vdd 0 bench_inverter fins=2
* In each group of four cycles fb rises 300 ps early, at the test delay, 1 ns late and at the test
* delay again, so that late switches in one of the two tests. Test delays run from 30 to 170 ps
* in 2.5 ps steps.
vfb fb_source 0 pwl(0 0 1.700000e-09 0 1.720000e-09 {vdd} 2.367000e-09 {vdd} 2.387000e-09 0
+ 6.030000e-09 0 6.050000e-09 {vdd} 6.697000e-09 {vdd} 6.717000e-09 0 1.100000e-08 0 1.102000e-08 {vdd} 1.166700e-08 {vdd} 1.168700e-08 0
+ 1.403000e-08 0 1.405000e-08 {vdd} 1.469700e-08 {vdd} 1.471700e-08 0 1.770000e-08 0 1.772000e-08 {vdd} 1.836700e-08 {vdd} 1.838700e-08 0
+ 2.203250e-08 0 2.205250e-08 {vdd} 2.269950e-08 {vdd} 2.271950e-08 0 2.700000e-08 0 2.702000e-08 {vdd} 2.766700e-08 {vdd} 2.768700e-08 0
+ 3.003250e-08 0 3.005250e-08 {vdd} 3.069950e-08 {vdd} 3.071950e-08 0 3.370000e-08 0 3.372000e-08 {vdd} 3.436700e-08 {vdd} 3.438700e-08 0
+ 3.803500e-08 0 3.805500e-08 {vdd} 3.870200e-08 {vdd} 3.872200e-08 0 4.300000e-08 0 4.302000e-08 {vdd} 4.366700e-08 {vdd} 4.368700e-08 0
+ 4.603500e-08 0 4.605500e-08 {vdd} 4.670200e-08 {vdd} 4.672200e-08 0 4.970000e-08 0 4.972000e-08 {vdd} 5.036700e-08 {vdd} 5.038700e-08 0
+ 5.403750e-08 0 5.405750e-08 {vdd} 5.470450e-08 {vdd} 5.472450e-08 0 5.900000e-08 0 5.902000e-08 {vdd} 5.966700e-08 {vdd} 5.968700e-08 0
+ 6.203750e-08 0 6.205750e-08 {vdd} 6.270450e-08 {vdd} 6.272450e-08 0 6.570000e-08 0 6.572000e-08 {vdd} 6.636700e-08 {vdd} 6.638700e-08 0
+ 7.004000e-08 0 7.006000e-08 {vdd} 7.070700e-08 {vdd} 7.072700e-08 0 7.500000e-08 0 7.502000e-08 {vdd} 7.566700e-08 {vdd} 7.568700e-08 0
+ 7.804000e-08 0 7.806000e-08 {vdd} 7.870700e-08 {vdd} 7.872700e-08 0 8.170000e-08 0 8.172000e-08 {vdd} 8.236700e-08 {vdd} 8.238700e-08 0
+ 8.604250e-08 0 8.606250e-08 {vdd} 8.670950e-08 {vdd} 8.672950e-08 0 9.100000e-08 0 9.102000e-08 {vdd} 9.166700e-08 {vdd} 9.168700e-08 0
+ 9.404250e-08 0 9.406250e-08 {vdd} 9.470950e-08 {vdd} 9.472950e-08 0 9.770000e-08 0 9.772000e-08 {vdd} 9.836700e-08 {vdd} 9.838700e-08 0
+ 1.020450e-07 0 1.020650e-07 {vdd} 1.027120e-07 {vdd} 1.027320e-07 0 1.070000e-07 0 1.070200e-07 {vdd} 1.076670e-07 {vdd} 1.076870e-07 0
+ 1.100450e-07 0 1.100650e-07 {vdd} 1.107120e-07 {vdd} 1.107320e-07 0 1.137000e-07 0 1.137200e-07 {vdd} 1.143670e-07 {vdd} 1.143870e-07 0
+ 1.180475e-07 0 1.180675e-07 {vdd} 1.187145e-07 {vdd} 1.187345e-07 0 1.230000e-07 0 1.230200e-07 {vdd} 1.236670e-07 {vdd} 1.236870e-07 0
+ 1.260475e-07 0 1.260675e-07 {vdd} 1.267145e-07 {vdd} 1.267345e-07 0 1.297000e-07 0 1.297200e-07 {vdd} 1.303670e-07 {vdd} 1.303870e-07 0
+ 1.340500e-07 0 1.340700e-07 {vdd} 1.347170e-07 {vdd} 1.347370e-07 0 1.390000e-07 0 1.390200e-07 {vdd} 1.396670e-07 {vdd} 1.396870e-07 0
+ 1.420500e-07 0 1.420700e-07 {vdd} 1.427170e-07 {vdd} 1.427370e-07 0 1.457000e-07 0 1.457200e-07 {vdd} 1.463670e-07 {vdd} 1.463870e-07 0
+ 1.500525e-07 0 1.500725e-07 {vdd} 1.507195e-07 {vdd} 1.507395e-07 0 1.550000e-07 0 1.550200e-07 {vdd} 1.556670e-07 {vdd} 1.556870e-07 0
+ 1.580525e-07 0 1.580725e-07 {vdd} 1.587195e-07 {vdd} 1.587395e-07 0 1.617000e-07 0 1.617200e-07 {vdd} 1.623670e-07 {vdd} 1.623870e-07 0
+ 1.660550e-07 0 1.660750e-07 {vdd} 1.667220e-07 {vdd} 1.667420e-07 0 1.710000e-07 0 1.710200e-07 {vdd} 1.716670e-07 {vdd} 1.716870e-07 0
+ 1.740550e-07 0 1.740750e-07 {vdd} 1.747220e-07 {vdd} 1.747420e-07 0 1.777000e-07 0 1.777200e-07 {vdd} 1.783670e-07 {vdd} 1.783870e-07 0
+ 1.820575e-07 0 1.820775e-07 {vdd} 1.827245e-07 {vdd} 1.827445e-07 0 1.870000e-07 0 1.870200e-07 {vdd} 1.876670e-07 {vdd} 1.876870e-07 0
+ 1.900575e-07 0 1.900775e-07 {vdd} 1.907245e-07 {vdd} 1.907445e-07 0 1.937000e-07 0 1.937200e-07 {vdd} 1.943670e-07 {vdd} 1.943870e-07 0
+ 1.980600e-07 0 1.980800e-07 {vdd} 1.987270e-07 {vdd} 1.987470e-07 0 2.030000e-07 0 2.030200e-07 {vdd} 2.036670e-07 {vdd} 2.036870e-07 0
+ 2.060600e-07 0 2.060800e-07 {vdd} 2.067270e-07 {vdd} 2.067470e-07 0 2.097000e-07 0 2.097200e-07 {vdd} 2.103670e-07 {vdd} 2.103870e-07 0
+ 2.140625e-07 0 2.140825e-07 {vdd} 2.147295e-07 {vdd} 2.147495e-07 0 2.190000e-07 0 2.190200e-07 {vdd} 2.196670e-07 {vdd} 2.196870e-07 0
+ 2.220625e-07 0 2.220825e-07 {vdd} 2.227295e-07 {vdd} 2.227495e-07 0 2.257000e-07 0 2.257200e-07 {vdd} 2.263670e-07 {vdd} 2.263870e-07 0
+ 2.300650e-07 0 2.300850e-07 {vdd} 2.307320e-07 {vdd} 2.307520e-07 0 2.350000e-07 0 2.350200e-07 {vdd} 2.356670e-07 {vdd} 2.356870e-07 0
+ 2.380650e-07 0 2.380850e-07 {vdd} 2.387320e-07 {vdd} 2.387520e-07 0 2.417000e-07 0 2.417200e-07 {vdd} 2.423670e-07 {vdd} 2.423870e-07 0
+ 2.460675e-07 0 2.460875e-07 {vdd} 2.467345e-07 {vdd} 2.467545e-07 0 2.510000e-07 0 2.510200e-07 {vdd} 2.516670e-07 {vdd} 2.516870e-07 0
+ 2.540675e-07 0 2.540875e-07 {vdd} 2.547345e-07 {vdd} 2.547545e-07 0 2.577000e-07 0 2.577200e-07 {vdd} 2.583670e-07 {vdd} 2.583870e-07 0
+ 2.620700e-07 0 2.620900e-07 {vdd} 2.627370e-07 {vdd} 2.627570e-07 0 2.670000e-07 0 2.670200e-07 {vdd} 2.676670e-07 {vdd} 2.676870e-07 0
+ 2.700700e-07 0 2.700900e-07 {vdd} 2.707370e-07 {vdd} 2.707570e-07 0 2.737000e-07 0 2.737200e-07 {vdd} 2.743670e-07 {vdd} 2.743870e-07 0
+ 2.780725e-07 0 2.780925e-07 {vdd} 2.787395e-07 {vdd} 2.787595e-07 0 2.830000e-07 0 2.830200e-07 {vdd} 2.836670e-07 {vdd} 2.836870e-07 0
+ 2.860725e-07 0 2.860925e-07 {vdd} 2.867395e-07 {vdd} 2.867595e-07 0 2.897000e-07 0 2.897200e-07 {vdd} 2.903670e-07 {vdd} 2.903870e-07 0
+ 2.940750e-07 0 2.940950e-07 {vdd} 2.947420e-07 {vdd} 2.947620e-07 0 2.990000e-07 0 2.990200e-07 {vdd} 2.996670e-07 {vdd} 2.996870e-07 0
+ 3.020750e-07 0 3.020950e-07 {vdd} 3.027420e-07 {vdd} 3.027620e-07 0 3.057000e-07 0 3.057200e-07 {vdd} 3.063670e-07 {vdd} 3.063870e-07 0
+ 3.100775e-07 0 3.100975e-07 {vdd} 3.107445e-07 {vdd} 3.107645e-07 0 3.150000e-07 0 3.150200e-07 {vdd} 3.156670e-07 {vdd} 3.156870e-07 0
+ 3.180775e-07 0 3.180975e-07 {vdd} 3.187445e-07 {vdd} 3.187645e-07 0 3.217000e-07 0 3.217200e-07 {vdd} 3.223670e-07 {vdd} 3.223870e-07 0
+ 3.260800e-07 0 3.261000e-07 {vdd} 3.267470e-07 {vdd} 3.267670e-07 0 3.310000e-07 0 3.310200e-07 {vdd} 3.316670e-07 {vdd} 3.316870e-07 0
+ 3.340800e-07 0 3.341000e-07 {vdd} 3.347470e-07 {vdd} 3.347670e-07 0 3.377000e-07 0 3.377200e-07 {vdd} 3.383670e-07 {vdd} 3.383870e-07 0
+ 3.420825e-07 0 3.421025e-07 {vdd} 3.427495e-07 {vdd} 3.427695e-07 0 3.470000e-07 0 3.470200e-07 {vdd} 3.476670e-07 {vdd} 3.476870e-07 0
+ 3.500825e-07 0 3.501025e-07 {vdd} 3.507495e-07 {vdd} 3.507695e-07 0 3.537000e-07 0 3.537200e-07 {vdd} 3.543670e-07 {vdd} 3.543870e-07 0
+ 3.580850e-07 0 3.581050e-07 {vdd} 3.587520e-07 {vdd} 3.587720e-07 0 3.630000e-07 0 3.630200e-07 {vdd} 3.636670e-07 {vdd} 3.636870e-07 0
+ 3.660850e-07 0 3.661050e-07 {vdd} 3.667520e-07 {vdd} 3.667720e-07 0 3.697000e-07 0 3.697200e-07 {vdd} 3.703670e-07 {vdd} 3.703870e-07 0
+ 3.740875e-07 0 3.741075e-07 {vdd} 3.747545e-07 {vdd} 3.747745e-07 0 3.790000e-07 0 3.790200e-07 {vdd} 3.796670e-07 {vdd} 3.796870e-07 0
+ 3.820875e-07 0 3.821075e-07 {vdd} 3.827545e-07 {vdd} 3.827745e-07 0 3.857000e-07 0 3.857200e-07 {vdd} 3.863670e-07 {vdd} 3.863870e-07 0
+ 3.900900e-07 0 3.901100e-07 {vdd} 3.907570e-07 {vdd} 3.907770e-07 0 3.950000e-07 0 3.950200e-07 {vdd} 3.956670e-07 {vdd} 3.956870e-07 0
+ 3.980900e-07 0 3.981100e-07 {vdd} 3.987570e-07 {vdd} 3.987770e-07 0 4.017000e-07 0 4.017200e-07 {vdd} 4.023670e-07 {vdd} 4.023870e-07 0
+ 4.060925e-07 0 4.061125e-07 {vdd} 4.067595e-07 {vdd} 4.067795e-07 0 4.110000e-07 0 4.110200e-07 {vdd} 4.116670e-07 {vdd} 4.116870e-07 0
+ 4.140925e-07 0 4.141125e-07 {vdd} 4.147595e-07 {vdd} 4.147795e-07 0 4.177000e-07 0 4.177200e-07 {vdd} 4.183670e-07 {vdd} 4.183870e-07 0
+ 4.220950e-07 0 4.221150e-07 {vdd} 4.227620e-07 {vdd} 4.227820e-07 0 4.270000e-07 0 4.270200e-07 {vdd} 4.276670e-07 {vdd} 4.276870e-07 0
+ 4.300950e-07 0 4.301150e-07 {vdd} 4.307620e-07 {vdd} 4.307820e-07 0 4.337000e-07 0 4.337200e-07 {vdd} 4.343670e-07 {vdd} 4.343870e-07 0
+ 4.380975e-07 0 4.381175e-07 {vdd} 4.387645e-07 {vdd} 4.387845e-07 0 4.430000e-07 0 4.430200e-07 {vdd} 4.436670e-07 {vdd} 4.436870e-07 0
+ 4.460975e-07 0 4.461175e-07 {vdd} 4.467645e-07 {vdd} 4.467845e-07 0 4.497000e-07 0 4.497200e-07 {vdd} 4.503670e-07 {vdd} 4.503870e-07 0
+ 4.541000e-07 0 4.541200e-07 {vdd} 4.547670e-07 {vdd} 4.547870e-07 0 4.590000e-07 0 4.590200e-07 {vdd} 4.596670e-07 {vdd} 4.596870e-07 0
+ 4.621000e-07 0 4.621200e-07 {vdd} 4.627670e-07 {vdd} 4.627870e-07 0 4.657000e-07 0 4.657200e-07 {vdd} 4.663670e-07 {vdd} 4.663870e-07 0
+ 4.701025e-07 0 4.701225e-07 {vdd} 4.707695e-07 {vdd} 4.707895e-07 0 4.750000e-07 0 4.750200e-07 {vdd} 4.756670e-07 {vdd} 4.756870e-07 0
+ 4.781025e-07 0 4.781225e-07 {vdd} 4.787695e-07 {vdd} 4.787895e-07 0 4.817000e-07 0 4.817200e-07 {vdd} 4.823670e-07 {vdd} 4.823870e-07 0
+ 4.861050e-07 0 4.861250e-07 {vdd} 4.867720e-07 {vdd} 4.867920e-07 0 4.910000e-07 0 4.910200e-07 {vdd} 4.916670e-07 {vdd} 4.916870e-07 0
+ 4.941050e-07 0 4.941250e-07 {vdd} 4.947720e-07 {vdd} 4.947920e-07 0 4.977000e-07 0 4.977200e-07 {vdd} 4.983670e-07 {vdd} 4.983870e-07 0
+ 5.021075e-07 0 5.021275e-07 {vdd} 5.027745e-07 {vdd} 5.027945e-07 0 5.070000e-07 0 5.070200e-07 {vdd} 5.076670e-07 {vdd} 5.076870e-07 0
+ 5.101075e-07 0 5.101275e-07 {vdd} 5.107745e-07 {vdd} 5.107945e-07 0 5.137000e-07 0 5.137200e-07 {vdd} 5.143670e-07 {vdd} 5.143870e-07 0
+ 5.181100e-07 0 5.181300e-07 {vdd} 5.187770e-07 {vdd} 5.187970e-07 0 5.230000e-07 0 5.230200e-07 {vdd} 5.236670e-07 {vdd} 5.236870e-07 0
+ 5.261100e-07 0 5.261300e-07 {vdd} 5.267770e-07 {vdd} 5.267970e-07 0 5.297000e-07 0 5.297200e-07 {vdd} 5.303670e-07 {vdd} 5.303870e-07 0
+ 5.341125e-07 0 5.341325e-07 {vdd} 5.347795e-07 {vdd} 5.347995e-07 0 5.390000e-07 0 5.390200e-07 {vdd} 5.396670e-07 {vdd} 5.396870e-07 0
+ 5.421125e-07 0 5.421325e-07 {vdd} 5.427795e-07 {vdd} 5.427995e-07 0 5.457000e-07 0 5.457200e-07 {vdd} 5.463670e-07 {vdd} 5.463870e-07 0
+ 5.501150e-07 0 5.501350e-07 {vdd} 5.507820e-07 {vdd} 5.508020e-07 0 5.550000e-07 0 5.550200e-07 {vdd} 5.556670e-07 {vdd} 5.556870e-07 0
+ 5.581150e-07 0 5.581350e-07 {vdd} 5.587820e-07 {vdd} 5.588020e-07 0 5.617000e-07 0 5.617200e-07 {vdd} 5.623670e-07 {vdd} 5.623870e-07 0
+ 5.661175e-07 0 5.661375e-07 {vdd} 5.667845e-07 {vdd} 5.668045e-07 0 5.710000e-07 0 5.710200e-07 {vdd} 5.716670e-07 {vdd} 5.716870e-07 0
+ 5.741175e-07 0 5.741375e-07 {vdd} 5.747845e-07 {vdd} 5.748045e-07 0 5.777000e-07 0 5.777200e-07 {vdd} 5.783670e-07 {vdd} 5.783870e-07 0
+ 5.821200e-07 0 5.821400e-07 {vdd} 5.827870e-07 {vdd} 5.828070e-07 0 5.870000e-07 0 5.870200e-07 {vdd} 5.876670e-07 {vdd} 5.876870e-07 0
+ 5.901200e-07 0 5.901400e-07 {vdd} 5.907870e-07 {vdd} 5.908070e-07 0 5.937000e-07 0 5.937200e-07 {vdd} 5.943670e-07 {vdd} 5.943870e-07 0
+ 5.981225e-07 0 5.981425e-07 {vdd} 5.987895e-07 {vdd} 5.988095e-07 0 6.030000e-07 0 6.030200e-07 {vdd} 6.036670e-07 {vdd} 6.036870e-07 0
+ 6.061225e-07 0 6.061425e-07 {vdd} 6.067895e-07 {vdd} 6.068095e-07 0 6.097000e-07 0 6.097200e-07 {vdd} 6.103670e-07 {vdd} 6.103870e-07 0
+ 6.141250e-07 0 6.141450e-07 {vdd} 6.147920e-07 {vdd} 6.148120e-07 0 6.190000e-07 0 6.190200e-07 {vdd} 6.196670e-07 {vdd} 6.196870e-07 0
+ 6.221250e-07 0 6.221450e-07 {vdd} 6.227920e-07 {vdd} 6.228120e-07 0 6.257000e-07 0 6.257200e-07 {vdd} 6.263670e-07 {vdd} 6.263870e-07 0
+ 6.301275e-07 0 6.301475e-07 {vdd} 6.307945e-07 {vdd} 6.308145e-07 0 6.350000e-07 0 6.350200e-07 {vdd} 6.356670e-07 {vdd} 6.356870e-07 0
+ 6.381275e-07 0 6.381475e-07 {vdd} 6.387945e-07 {vdd} 6.388145e-07 0 6.417000e-07 0 6.417200e-07 {vdd} 6.423670e-07 {vdd} 6.423870e-07 0
+ 6.461300e-07 0 6.461500e-07 {vdd} 6.467970e-07 {vdd} 6.468170e-07 0 6.510000e-07 0 6.510200e-07 {vdd} 6.516670e-07 {vdd} 6.516870e-07 0
+ 6.541300e-07 0 6.541500e-07 {vdd} 6.547970e-07 {vdd} 6.548170e-07 0 6.577000e-07 0 6.577200e-07 {vdd} 6.583670e-07 {vdd} 6.583870e-07 0
+ 6.621325e-07 0 6.621525e-07 {vdd} 6.627995e-07 {vdd} 6.628195e-07 0 6.670000e-07 0 6.670200e-07 {vdd} 6.676670e-07 {vdd} 6.676870e-07 0
+ 6.701325e-07 0 6.701525e-07 {vdd} 6.707995e-07 {vdd} 6.708195e-07 0 6.737000e-07 0 6.737200e-07 {vdd} 6.743670e-07 {vdd} 6.743870e-07 0
+ 6.781350e-07 0 6.781550e-07 {vdd} 6.788020e-07 {vdd} 6.788220e-07 0 6.830000e-07 0 6.830200e-07 {vdd} 6.836670e-07 {vdd} 6.836870e-07 0
+ 6.861350e-07 0 6.861550e-07 {vdd} 6.868020e-07 {vdd} 6.868220e-07 0 6.897000e-07 0 6.897200e-07 {vdd} 6.903670e-07 {vdd} 6.903870e-07 0
+ 6.941375e-07 0 6.941575e-07 {vdd} 6.948045e-07 {vdd} 6.948245e-07 0 6.990000e-07 0 6.990200e-07 {vdd} 6.996670e-07 {vdd} 6.996870e-07 0
+ 7.021375e-07 0 7.021575e-07 {vdd} 7.028045e-07 {vdd} 7.028245e-07 0 7.057000e-07 0 7.057200e-07 {vdd} 7.063670e-07 {vdd} 7.063870e-07 0
+ 7.101400e-07 0 7.101600e-07 {vdd} 7.108070e-07 {vdd} 7.108270e-07 0 7.150000e-07 0 7.150200e-07 {vdd} 7.156670e-07 {vdd} 7.156870e-07 0
+ 7.181400e-07 0 7.181600e-07 {vdd} 7.188070e-07 {vdd} 7.188270e-07 0 7.217000e-07 0 7.217200e-07 {vdd} 7.223670e-07 {vdd} 7.223870e-07 0
+ 7.261425e-07 0 7.261625e-07 {vdd} 7.268095e-07 {vdd} 7.268295e-07 0 7.310000e-07 0 7.310200e-07 {vdd} 7.316670e-07 {vdd} 7.316870e-07 0
+ 7.341425e-07 0 7.341625e-07 {vdd} 7.348095e-07 {vdd} 7.348295e-07 0 7.377000e-07 0 7.377200e-07 {vdd} 7.383670e-07 {vdd} 7.383870e-07 0
+ 7.421450e-07 0 7.421650e-07 {vdd} 7.428120e-07 {vdd} 7.428320e-07 0 7.470000e-07 0 7.470200e-07 {vdd} 7.476670e-07 {vdd} 7.476870e-07 0
+ 7.501450e-07 0 7.501650e-07 {vdd} 7.508120e-07 {vdd} 7.508320e-07 0 7.537000e-07 0 7.537200e-07 {vdd} 7.543670e-07 {vdd} 7.543870e-07 0
+ 7.581475e-07 0 7.581675e-07 {vdd} 7.588145e-07 {vdd} 7.588345e-07 0 7.630000e-07 0 7.630200e-07 {vdd} 7.636670e-07 {vdd} 7.636870e-07 0
+ 7.661475e-07 0 7.661675e-07 {vdd} 7.668145e-07 {vdd} 7.668345e-07 0 7.697000e-07 0 7.697200e-07 {vdd} 7.703670e-07 {vdd} 7.703870e-07 0
+ 7.741500e-07 0 7.741700e-07 {vdd} 7.748170e-07 {vdd} 7.748370e-07 0 7.790000e-07 0 7.790200e-07 {vdd} 7.796670e-07 {vdd} 7.796870e-07 0
+ 7.821500e-07 0 7.821700e-07 {vdd} 7.828170e-07 {vdd} 7.828370e-07 0 7.857000e-07 0 7.857200e-07 {vdd} 7.863670e-07 {vdd} 7.863870e-07 0
+ 7.901525e-07 0 7.901725e-07 {vdd} 7.908195e-07 {vdd} 7.908395e-07 0 7.950000e-07 0 7.950200e-07 {vdd} 7.956670e-07 {vdd} 7.956870e-07 0
+ 7.981525e-07 0 7.981725e-07 {vdd} 7.988195e-07 {vdd} 7.988395e-07 0 8.017000e-07 0 8.017200e-07 {vdd} 8.023670e-07 {vdd} 8.023870e-07 0
+ 8.061550e-07 0 8.061750e-07 {vdd} 8.068220e-07 {vdd} 8.068420e-07 0 8.110000e-07 0 8.110200e-07 {vdd} 8.116670e-07 {vdd} 8.116870e-07 0
+ 8.141550e-07 0 8.141750e-07 {vdd} 8.148220e-07 {vdd} 8.148420e-07 0 8.177000e-07 0 8.177200e-07 {vdd} 8.183670e-07 {vdd} 8.183870e-07 0
+ 8.221575e-07 0 8.221775e-07 {vdd} 8.228245e-07 {vdd} 8.228445e-07 0 8.270000e-07 0 8.270200e-07 {vdd} 8.276670e-07 {vdd} 8.276870e-07 0
+ 8.301575e-07 0 8.301775e-07 {vdd} 8.308245e-07 {vdd} 8.308445e-07 0 8.337000e-07 0 8.337200e-07 {vdd} 8.343670e-07 {vdd} 8.343870e-07 0
+ 8.381600e-07 0 8.381800e-07 {vdd} 8.388270e-07 {vdd} 8.388470e-07 0 8.430000e-07 0 8.430200e-07 {vdd} 8.436670e-07 {vdd} 8.436870e-07 0
+ 8.461600e-07 0 8.461800e-07 {vdd} 8.468270e-07 {vdd} 8.468470e-07 0 8.497000e-07 0 8.497200e-07 {vdd} 8.503670e-07 {vdd} 8.503870e-07 0
+ 8.541625e-07 0 8.541825e-07 {vdd} 8.548295e-07 {vdd} 8.548495e-07 0 8.590000e-07 0 8.590200e-07 {vdd} 8.596670e-07 {vdd} 8.596870e-07 0
+ 8.621625e-07 0 8.621825e-07 {vdd} 8.628295e-07 {vdd} 8.628495e-07 0 8.657000e-07 0 8.657200e-07 {vdd} 8.663670e-07 {vdd} 8.663870e-07 0
+ 8.701650e-07 0 8.701850e-07 {vdd} 8.708320e-07 {vdd} 8.708520e-07 0 8.750000e-07 0 8.750200e-07 {vdd} 8.756670e-07 {vdd} 8.756870e-07 0
+ 8.781650e-07 0 8.781850e-07 {vdd} 8.788320e-07 {vdd} 8.788520e-07 0 8.817000e-07 0 8.817200e-07 {vdd} 8.823670e-07 {vdd} 8.823870e-07 0
+ 8.861675e-07 0 8.861875e-07 {vdd} 8.868345e-07 {vdd} 8.868545e-07 0 8.910000e-07 0 8.910200e-07 {vdd} 8.916670e-07 {vdd} 8.916870e-07 0
+ 8.941675e-07 0 8.941875e-07 {vdd} 8.948345e-07 {vdd} 8.948545e-07 0 8.977000e-07 0 8.977200e-07 {vdd} 8.983670e-07 {vdd} 8.983870e-07 0
+ 9.021700e-07 0 9.021900e-07 {vdd} 9.028370e-07 {vdd} 9.028570e-07 0 9.070000e-07 0 9.070200e-07 {vdd} 9.076670e-07 {vdd} 9.076870e-07 0
+ 9.101700e-07 0 9.101900e-07 {vdd} 9.108370e-07 {vdd} 9.108570e-07 0)
xfb1 fb_source fb_inverted vdd 0 bench_inverter fins=1
xfb2 fb_inverted fb vdd 0 bench_inverter fins=2
cwire_ref_inverted ref_inverted 0 {0.15f*cap_spread}
cwire_ref ref 0 {0.15f*cap_spread}
cwire_fb_inverted fb_inverted 0 {0.15f*cap_spread}
cwire_fb fb 0 {0.15f*cap_spread}

* Sampler, late loaded by a flop input
xdut ref fb late vdd 0 sampler
xlogic late logic_input vdd 0 bench_inverter fins=1
cwire_logic_input logic_input 0 {0.15f*cap_spread}

* Let the wire capacitors set the time step, since the transistors give it no truncation error
.option chgtol=1e-17

.control
tran 2p 9.1400e-07 0 50p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Source edge time of every test cycle
let count = 114
let starts = 2.000e-09 + (2 * vector(count) + 1) * 4.000e-09
let delay = starts * 0
let outcome = starts * 0
let settle = starts * 0

* Measure each test cycle from the delayed ref edge inside the sampler
let index = 0
while index < count
  let begin = starts[index] - 100e-12
  meas tran ref_time when v(ref)=$&half rise=1 td=$&begin
  meas tran fb_time when v(fb)=$&half rise=1 td=$&begin
  meas tran clock_time when v(xdut.clk)=$&half rise=1 td=$&begin
  let here = vector(count) eq index
  let delay = delay + here * (fb_time - ref_time)
  let finish = clock_time + 2e-9
  meas tran final find v(late) at=$&finish
  let high = final gt half
  let outcome = outcome + here * high
  meas tran lowest min v(late) from=$&clock_time to=$&finish
  meas tran highest max v(late) from=$&clock_time to=$&finish
  let crossed = high * (lowest lt half) + (1 - high) * (highest gt half)
  if crossed
    meas tran last_cross when v(late)=$&half cross=last from=$&clock_time to=$&finish
    let settle = settle + here * (last_cross - clock_time)
  end
  let unsettled = (final gt 0.1 * supply) * (final lt 0.9 * supply)
  if unsettled
    let settle = settle + here
  end
  let index = index + 1
end

* Threshold between the latest on-time and the earliest late delay
let on_time = vecmax(delay * (1 - outcome) - outcome)
let late_first = vecmin(delay * outcome + (1 - outcome))
let tau_th_ps = 0.5e12 * (on_time + late_first)
let threshold = 0.5 * (on_time + late_first)
let wrong = (delay lt (threshold - 10e-12)) * outcome + (delay gt (threshold + 10e-12)) * (1 - outcome)
let late_errors = mean(wrong) * count
let settle_ps = vecmax(settle) * 1e12
let tests = count

* Refuse a sweep that never turned late
if (on_time lt 0) or (late_first gt 0.5)
  echo sampler sweep missed the threshold
else
  print tau_th_ps settle_ps late_errors tests
end
echo montile run complete
.endc
.end
