Operating point at slow_hot, written by tools/op_table.py. VDS and VDSsat are magnitudes.

===================== =========== ========== ======== ====== ========= ========== ======== ====== =========
Device                W/L/ng (um) LP ID (uA) LP gm/ID LP VDS LP VDSsat HL ID (uA) HL gm/ID HL VDS HL VDSsat
===================== =========== ========== ======== ====== ========= ========== ======== ====== =========
xcore.xcg.xm1         200/0.13/16 636.9      17.5     0.209  0.149     1255.7     14.6     0.211  0.161    
xcore.xcg.xm2         96/0.2/16   636.9      12.9     0.296  0.165     1255.7     10.1     0.258  0.192    
xcore.xsw.xm3         160/0.25/16 318.5      17.6     0.369  0.141     627.9      14.4     0.401  0.152    
xcore.xsw.xm4         160/0.25/16 318.5      17.6     0.369  0.141     627.9      14.4     0.401  0.152    
xcore.xsw.xdum        10/0.25/1   0.0        off      0.505  0.129     0.0        off      0.469  0.129    
xcore.xld.xsw_p       20/0.13/2   0.0        off      0.206  0.135     153.9      1.4      0.023  0.493    
xcore.xld.xsw_n       20/0.13/2   0.0        off      0.206  0.135     153.9      1.4      0.023  0.493    
xcore.xbuf.xmf_p      120/0.5/12  174.7      16.4     0.553  0.143     174.5      16.4     0.558  0.143    
xcore.xbuf.xmf_n      120/0.5/12  174.7      16.4     0.553  0.143     174.5      16.4     0.558  0.143    
xcore.xbuf.xms_p      30/1/4      174.7      8.1      0.527  0.225     174.5      8.1      0.522  0.225    
xcore.xbuf.xms_n      30/1/4      174.7      8.1      0.527  0.225     174.5      8.1      0.522  0.225    
xcore.xrep.xrsw       10/0.25/1   10.3       20.6     0.267  0.136     10.3       20.6     0.267  0.136    
xcore.xrep.xrm1       12.5/0.13/1 10.3       22.6     0.174  0.138     10.3       22.6     0.174  0.138    
xcore.xrep.xrm1s      12.5/0.13/1 39.7       17.5     0.170  0.150     78.8       14.5     0.263  0.160    
xcore.xrep.xrm2       6/0.2/1     39.7       13.0     0.293  0.165     78.8       10.1     0.262  0.192    
xcore.xrep.xd_sw_com  10/0.25/1   0.0        off      0.024  0.129     0.0        off      0.060  0.129    
xcore.xrep.xd_sw_end  10/0.25/1   0.0        off      0.796  0.129     0.0        off      0.796  0.129    
xcore.xrep.xd_m1_rfn  12.5/0.13/1 0.0        off      0.058  0.134     0.0        off      0.097  0.134    
xcore.xrep.xd_m1_end  12.5/0.13/1 0.0        off      0.529  0.134     0.0        off      0.529  0.134    
xcore.xrep.xd_m1s_rfn 12.5/0.13/1 0.0        off      0.004  0.134     0.0        off      0.004  0.134    
xcore.xrep.xd_m1s_end 12.5/0.13/1 0.0        off      0.463  0.134     0.0        off      0.525  0.134    
xcore.xrep.xd_m2_end  6/0.2/1     0.0        off      0.293  0.130     0.0        off      0.262  0.130    
xbias.xen_n           1/0.13/1    0.0        off      0.000  0.407     0.0        off      0.000  0.407    
xbias.xen_p           2/0.13/1    0.0        off      1.080  0.137     0.0        off      1.080  0.137    
xbias.xsw_ref         10/0.13/1   20.0       8.2      0.010  0.193     20.0       8.2      0.010  0.193    
xbias.xpd_ref         1/0.13/1    0.0        off      0.442  0.134     0.0        off      0.442  0.134    
xbias.xpu_pd          1/0.13/1    0.0        off      0.425  0.138     0.0        off      0.425  0.138    
xbias.xinv_n          1/0.13/1    0.0        off      1.080  0.134     0.0        off      0.000  0.407    
xbias.xinv_p          2/0.13/1    0.0        off      0.000  0.497     0.0        off      1.080  0.137    
xbias.xmref           4/1/1       20.0       8.5      0.442  0.216     20.0       8.5      0.442  0.216    
xbias.xmn_p           4/1/1       21.3       8.3      0.655  0.216     21.3       8.3      0.655  0.216    
xbias.xmp_d           324/0.5/12  21.3       22.6     0.425  0.128     21.3       22.6     0.425  0.128    
xbias.xmp_cg          162/0.5/6   10.3       22.3     0.175  0.128     10.3       22.3     0.175  0.128    
xbias.xmp_sink        594/0.5/22  39.6       22.7     0.617  0.128     39.5       22.7     0.555  0.128    
xbias.xmp_sink2       594/0.5/22  0.0        off      0.000  0.128     39.3       22.6     0.507  0.128    
xbias.xsw_sink        40/0.13/4   0.0        off      0.617  0.135     39.3       14.0     0.048  0.158    
xcmfb.xfoot_s         4/0.13/1    3.4        1.6      0.001  0.414     3.4        1.6      0.001  0.414    
xcmfb.xfoot_r         4/0.13/1    3.4        1.6      0.001  0.414     3.4        1.6      0.001  0.414    
xcmfb.xmt             2/1/1       8.5        9.0      0.301  0.210     8.5        9.0      0.298  0.210    
xcmfb.xma             4/1/1       4.3        14.8     0.177  0.157     4.3        14.8     0.181  0.157    
xcmfb.xmb             4/1/1       4.2        14.9     0.305  0.154     4.2        14.9     0.245  0.155    
xcmfb.xmc             2/1/1       4.3        7.5      0.602  0.240     4.3        7.5      0.602  0.239    
xcmfb.xmd             2/1/1       4.2        7.5      0.475  0.240     4.2        7.5      0.538  0.239    
xcmfb.xpu_bleed       1/0.13/1    0.0        off      0.475  0.138     0.0        off      0.538  0.138    
xbleed.xmb_p          160/0.5/16  151.8      12.5     0.206  0.168     303.2      9.5      0.211  0.199    
xbleed.xmb_n          160/0.5/16  151.8      12.5     0.206  0.168     303.2      9.5      0.211  0.199    
===================== =========== ========== ======== ====== ========= ========== ======== ====== =========

======================================================================== ======= =======
Node                                                                     LP      HL
======================================================================== ======= =======
RF node (V)                                                              0.296   0.258  
common node (V)                                                          0.505   0.469  
load common mode (V)                                                     0.874   0.869  
IF output (V)                                                            0.527   0.522  
vb_cg (V)                                                                0.796   0.796  
vb_lo (V)                                                                0.905   0.905  
vb_sink (V)                                                              0.463   0.525  
vb_bleed (V)                                                             0.605   0.542  
common-mode sense tap (V)                                                0.656   0.652  
common-mode reference (V)                                                0.648   0.648  
supply current (mA)                                                      1.093   1.750  
load node capacitance, differential, at 60 MHz (fF, xc_if counted twice) 664.791 673.453
load node capacitance, differential, at 60 MHz, without xc_if (fF)       440.227 448.889
RF node capacitance at 2.44 GHz (fF)                                     324.925 349.364
======================================================================== ======= =======

sylmix_core holds 22 transistors with 112 fingers in all.
