.. Written by python3 -m eurymatch.sizing --jobs 4 --tc-check --write doc/sizing_tables.rst. Run it again after a change to the OTA.

Operating point
---------------

=======================================  ======  ==========  =========  ==============  ===============  ===============  ================
figure                                   tt      ss_1v1_85c  ff_1v3_0c  ss_1v1_0c_rlow  ss_1v1_0c_rhigh  ff_1v1_85c_rlow  ff_1v1_85c_rhigh
=======================================  ======  ==========  =========  ==============  ===============  ===============  ================
vref (V)                                 0.458   0.447       0.459      0.492           0.479            0.426            0.411           
supply current, combined library (uA)    2.32    2.33        2.59       2.43            1.78             3.3              2.43            
supply current, kit tc1 applied (uA)     2.32    2.7         2.43       2.27            1.66             3.82             2.81            
folded node x (V)                        0.454   0.437       0.457      0.497           0.485            0.41             0.396           
bias core current, MN1 (nA)              15      15.1        16.7       15.8            11.6             21.2             15.6            
sink reference (nA)                      30      30.3        33.4       31.7            23.1             42.4             31.1            
tail reference (nA)                      25.2    25.3        28.2       26.3            19.2             35.7             26.3            
reference ratio against 6 to 5 (%)       -0.795  -0.346      -1.46      0.428           0.284            -0.97            -1.23           
tail current (uA)                        1.54    1.55        1.73       1.52            1.13             2.22             1.63            
second stage current (uA)                0.28    0.277       0.326      0.274           0.202            0.422            0.319           
lowest cascode current (nA)              84.9    85.9        88.5       115             79               107              78.5            
ipr (nA)                                 1.67    1.67        1.85       1.76            1.29             2.33             1.72            
pseudo-resistor conductance (pS)         10.6    12.8        8.81       11.1            8.41             21.7             17.4            
f_lower (Hz)                             8.45    10.2        7.01       8.86            6.69             17.3             13.8            
element unit over replica unit, current  1.01    1.04        0.976      0.956           0.961            1.21             1.26            
=======================================  ======  ==========  =========  ==============  ===============  ===============  ================

Windows (margin, negative is closed)
------------------------------------

============================  ====  ==========  =========  ==============  ===============  ===============  ================
figure                        tt    ss_1v1_85c  ff_1v3_0c  ss_1v1_0c_rlow  ss_1v1_0c_rhigh  ff_1v1_85c_rlow  ff_1v1_85c_rhigh
============================  ====  ==========  =========  ==============  ===============  ===============  ================
input, below the tail (mV)    237   153         368        -20.9           5.13             320              352             
input, above the halves (mV)  388   357         365        535             516              209              190             
output, low side (mV)         154   123         165        198             185              102              87.9            
output, high side (mV)        439   330         547        314             326              351              365             
folded node, sinks (mV)       114   45.7        139        175             167              17.5             5.71            
folded node, cascodes (mV)    34.5  29.5        35.9       45.3            41.6             27.2             26.1            
folded node, mirror (mV)      115   123         120        108             99.9             130              113             
pseudo-resistor gate (mV)     12.1  12.7        12.3       14.1            12.8             10.9             8.92            
============================  ====  ==========  =========  ==============  ===============  ===============  ================

Gain
----

==============================  ======  ==========  =========  ==============  ===============  ===============  ================
figure                          tt      ss_1v1_85c  ff_1v3_0c  ss_1v1_0c_rlow  ss_1v1_0c_rhigh  ff_1v1_85c_rlow  ff_1v1_85c_rhigh
==============================  ======  ==========  =========  ==============  ===============  ===============  ================
Gm, Eq. 11 as printed (uS)      9.36    8.11        10.5       11.3            8.23             9.37             6.38            
Gm, as built (uS)               14.8    13.7        16.8       15.4            11.7             18.7             14              
Rout, Eq. 12 as printed (MOhm)  0.103   0.117       0.0874     0.0876          0.118            0.0859           0.116           
Rout, as built (MOhm)           192     210         161        168             223              130              162             
Gm Rout, as printed (dB)        -0.333  -0.426      -0.752     -0.0543         -0.222           -1.88            -2.65           
first stage, as built (dB)      69      69.2        68.7       68.2            68.3             67.7             67.1            
second stage, as built (dB)     32.3    32.2        32.4       32.1            31.9             32.5             32.3            
a0, as built (dB)               101     101         101        100             100              100              99.4            
==============================  ======  ==========  =========  ==============  ===============  ===============  ================

Input-referred noise of the OTA
-------------------------------

=============================================  ====  ==========  =========  ==============  ===============  ===============  ================
figure                                         tt    ss_1v1_85c  ff_1v3_0c  ss_1v1_0c_rlow  ss_1v1_0c_rhigh  ff_1v1_85c_rlow  ff_1v1_85c_rhigh
=============================================  ====  ==========  =========  ==============  ===============  ===============  ================
Eq. 17 as printed, 1 kHz (nV/rtHz)             140   163         131        123             139              167              205             
as built, 1 kHz (nV/rtHz)                      58.2  65          53.1       57.5            62.7             56.2             62.6            
.noise, 1 kHz (nV/rtHz)                        52.3  58          48.2       6.14e+07        55.6             51.4             56.2            
Eq. 17 as printed, band (uVrms)                17.7  21          16.3       15              17.5             21.3             26.7            
Eq. 17 printed with Gm as built, band (uVrms)  11.2  12.4        10.2       11.1            12.4             10.6             12.2            
as built, band (uVrms)                         7.51  8.53        6.73       7.29            8.13             7.26             8.23            
.noise, band (uVrms)                           6.24  7.13        5.58       3.41e+06        6.67             6.15             6.91            
=============================================  ====  ==========  =========  ==============  ===============  ===============  ================

Single stage against two
------------------------

==========================================  ======  ==========  =========  ==============  ===============  ===============  ================
figure                                      tt      ss_1v1_85c  ff_1v3_0c  ss_1v1_0c_rlow  ss_1v1_0c_rhigh  ff_1v1_85c_rlow  ff_1v1_85c_rhigh
==========================================  ======  ==========  =========  ==============  ===============  ===============  ================
single stage Gm (uS)                        17      15.7        19.5       17.5            13.3             21.7             16.3            
single stage f_upper (kHz)                  12.1    11.3        13.9       12.5            9.53             15.6             11.7            
single stage current for 20 kHz (uA)        3.55    3.86        3.46       3.6             3.46             3.95             3.89            
two stages, beta Gm / 2 pi Cc (kHz)         37.1    34.5        42.4       38.6            29.4             47.2             35.2            
M11 Vgs, nfet_01v8_lvt (V)                  0.454   0.437       0.457      0.497           0.485            0.41             0.396           
M11 Vgs, nfet_03v3_nvt (V)                  0.0216  0.0176      0.0211     0.0504          0.0414           0.0121           0.0093          
cascode margin with nfet_03v3_nvt M11 (mV)  -343    -321        -351       -347            -348             -305             -295            
==========================================  ======  ==========  =========  ==============  ===============  ===============  ================

Closed windows: ss_1v1_0c_rlow: input_high.

Largest supply current with the kit's tc1: 3.82 uA at ff_1v1_85c_rlow.
Second simulation with the libs.tech/ngspice models at ss_1v1_85c: 3.52 uA, against 2.7 uA estimated with tc1.
Second simulation with the libs.tech/ngspice models at ff_1v1_85c_rlow: 4.25 uA, against 3.82 uA estimated with tc1.
