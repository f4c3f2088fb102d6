Operating point at typical, written by tools/op_table.py. VDS and VDSsat are magnitudes.

===================== =========== ========== ======== ====== ========= ========== ======== ====== =========
Device                W/L/ng (um) LP ID (uA) LP gm/ID LP VDS LP VDSsat HL ID (uA) HL gm/ID HL VDS HL VDSsat
===================== =========== ========== ======== ====== ========= ========== ======== ====== =========
xcore.xcg.xm1         200/0.13/16 676.9      18.1     0.206  0.141     1334.1     15.1     0.210  0.154    
xcore.xcg.xm2         96/0.2/16   676.9      14.2     0.285  0.151     1334.1     11.1     0.248  0.177    
xcore.xsw.xm3         160/0.25/16 338.4      19.7     0.476  0.124     667.0      16.0     0.505  0.134    
xcore.xsw.xm4         160/0.25/16 338.4      19.7     0.476  0.124     667.0      16.0     0.505  0.134    
xcore.xsw.xdum        10/0.25/1   0.0        off      0.491  0.114     0.0        off      0.458  0.114    
xcore.xld.xsw_p       20/0.13/2   0.0        off      0.233  0.122     234.1      1.0      0.024  0.603    
xcore.xld.xsw_n       20/0.13/2   0.0        off      0.233  0.122     234.1      1.0      0.024  0.603    
xcore.xbuf.xmf_p      120/0.5/12  184.6      19.1     0.579  0.124     184.4      19.1     0.583  0.123    
xcore.xbuf.xmf_n      120/0.5/12  184.6      19.1     0.579  0.124     184.4      19.1     0.583  0.123    
xcore.xbuf.xms_p      30/1/4      184.6      9.5      0.621  0.192     184.4      9.5      0.617  0.192    
xcore.xbuf.xms_n      30/1/4      184.6      9.5      0.621  0.192     184.4      9.5      0.617  0.192    
xcore.xrep.xrsw       10/0.25/1   10.9       23.0     0.262  0.121     10.9       23.0     0.262  0.121    
xcore.xrep.xrm1       12.5/0.13/1 10.9       23.7     0.165  0.129     10.9       23.7     0.165  0.129    
xcore.xrep.xrm1s      12.5/0.13/1 42.1       18.1     0.164  0.142     83.6       15.1     0.251  0.153    
xcore.xrep.xrm2       6/0.2/1     42.1       14.2     0.282  0.151     83.6       11.1     0.252  0.177    
xcore.xrep.xd_sw_com  10/0.25/1   0.0        off      0.015  0.114     0.0        off      0.048  0.114    
xcore.xrep.xd_sw_end  10/0.25/1   0.0        off      0.767  0.114     0.0        off      0.767  0.114    
xcore.xrep.xd_m1_rfn  12.5/0.13/1 0.0        off      0.055  0.124     0.0        off      0.092  0.124    
xcore.xrep.xd_m1_end  12.5/0.13/1 0.0        off      0.506  0.124     0.0        off      0.506  0.124    
xcore.xrep.xd_m1s_rfn 12.5/0.13/1 0.0        off      0.004  0.124     0.0        off      0.003  0.124    
xcore.xrep.xd_m1s_end 12.5/0.13/1 0.0        off      0.445  0.124     0.0        off      0.502  0.124    
xcore.xrep.xd_m2_end  6/0.2/1     0.0        off      0.282  0.116     0.0        off      0.252  0.116    
xbias.xen_n           1/0.13/1    0.0        off      0.000  0.504     0.0        off      0.000  0.504    
xbias.xen_p           2/0.13/1    0.0        off      1.200  0.124     0.0        off      1.200  0.124    
xbias.xsw_ref         10/0.13/1   20.0       3.9      0.003  0.288     20.0       3.9      0.003  0.288    
xbias.xpd_ref         1/0.13/1    0.0        off      0.409  0.125     0.0        off      0.409  0.125    
xbias.xpu_pd          1/0.13/1    0.0        off      0.454  0.127     0.0        off      0.454  0.127    
xbias.xinv_n          1/0.13/1    0.0        off      1.200  0.125     0.0        off      0.000  0.504    
xbias.xinv_p          2/0.13/1    0.0        off      0.000  0.604     0.0        off      1.200  0.124    
xbias.xmref           4/1/1       20.0       10.2     0.409  0.184     20.0       10.2     0.409  0.184    
xbias.xmn_p           4/1/1       22.3       9.8      0.746  0.184     22.3       9.8      0.746  0.184    
xbias.xmp_d           162/0.5/6   22.3       23.8     0.454  0.113     22.3       23.8     0.454  0.113    
xbias.xmp_cg          81/0.5/3    10.9       23.7     0.328  0.113     10.9       23.7     0.328  0.113    
xbias.xmp_sink        297/0.5/11  42.1       24.0     0.755  0.113     41.9       24.0     0.698  0.113    
xbias.xmp_sink2       297/0.5/11  0.0        off      0.000  0.113     41.7       23.9     0.643  0.113    
xbias.xsw_sink        40/0.13/4   0.0        off      0.755  0.122     41.7       15.9     0.054  0.143    
xcmfb.xfoot_s         4/0.13/1    4.1        1.1      0.001  0.514     4.1        1.1      0.001  0.514    
xcmfb.xfoot_r         4/0.13/1    4.1        1.1      0.001  0.514     4.1        1.1      0.001  0.514    
xcmfb.xmt             2/1/1       8.8        10.7     0.369  0.179     8.8        10.7     0.366  0.179    
xcmfb.xma             4/1/2       4.4        17.4     0.260  0.133     4.4        17.4     0.263  0.133    
xcmfb.xmb             4/1/2       4.4        17.4     0.367  0.131     4.4        17.4     0.308  0.132    
xcmfb.xmc             2/1/1       4.4        8.2      0.572  0.214     4.4        8.2      0.571  0.214    
xcmfb.xmd             2/1/1       4.4        8.2      0.464  0.214     4.4        8.3      0.525  0.214    
xcmfb.xpu_bleed       1/0.13/1    0.0        off      0.464  0.127     0.0        off      0.525  0.127    
xbleed.xmb_p          80/0.5/8    84.2       13.8     0.233  0.150     174.3      10.3     0.237  0.182    
xbleed.xmb_n          80/0.5/8    84.2       13.8     0.233  0.150     174.3      10.3     0.237  0.182    
===================== =========== ========== ======== ====== ========= ========== ======== ====== =========

======================================================================== ======= =======
Node                                                                     LP      HL
======================================================================== ======= =======
RF node (V)                                                              0.285   0.248  
common node (V)                                                          0.491   0.458  
load common mode (V)                                                     0.967   0.963  
IF output (V)                                                            0.621   0.617  
vb_cg (V)                                                                0.767   0.767  
vb_lo (V)                                                                0.872   0.872  
vb_sink (V)                                                              0.445   0.502  
vb_bleed (V)                                                             0.736   0.675  
common-mode sense tap (V)                                                0.726   0.723  
common-mode reference (V)                                                0.720   0.720  
supply current (mA)                                                      1.158   1.857  
load node capacitance, differential, at 60 MHz (fF, xc_if counted twice) 593.952 598.210
load node capacitance, differential, at 60 MHz, without xc_if (fF)       389.608 393.866
RF node capacitance at 2.44 GHz (fF)                                     278.728 301.941
======================================================================== ======= =======

sylmix_core holds 22 transistors with 112 fingers in all.
