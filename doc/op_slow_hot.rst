Operating point at slow_hot, written by tools/op_table.py. VDS and VDSsat are magnitudes.

===================== =========== ========== ======== ====== ========= ========== ======== ====== =========
Device                W/L/ng (um) LP ID (uA) LP gm/ID LP VDS LP VDSsat HL ID (uA) HL gm/ID HL VDS HL VDSsat
===================== =========== ========== ======== ====== ========= ========== ======== ====== =========
xcore.xcg.xm1         200/0.13/16 631.1      17.5     0.207  0.149     1242.7     14.6     0.209  0.161    
xcore.xcg.xm2         96/0.2/16   631.1      13.0     0.290  0.165     1242.7     10.2     0.252  0.192    
xcore.xsw.xm3         160/0.25/16 315.6      17.6     0.372  0.141     621.4      14.5     0.402  0.152    
xcore.xsw.xm4         160/0.25/16 315.6      17.6     0.372  0.141     621.4      14.5     0.402  0.152    
xcore.xsw.xdum        10/0.25/1   0.0        off      0.497  0.129     0.0        off      0.461  0.129    
xcore.xld.xsw_p       20/0.13/2   0.0        off      0.210  0.135     158.7      1.4      0.023  0.493    
xcore.xld.xsw_n       20/0.13/2   0.0        off      0.210  0.135     158.7      1.4      0.023  0.493    
xcore.xbuf.xmf_p      120/0.5/12  174.5      16.4     0.557  0.143     174.2      16.4     0.563  0.143    
xcore.xbuf.xmf_n      120/0.5/12  174.5      16.4     0.557  0.143     174.2      16.4     0.563  0.143    
xcore.xbuf.xms_p      30/1/4      174.5      8.1      0.523  0.225     174.2      8.1      0.517  0.225    
xcore.xbuf.xms_n      30/1/4      174.5      8.1      0.523  0.225     174.2      8.1      0.517  0.225    
xcore.xrep.xrsw       10/0.25/1   10.1       20.6     0.267  0.136     10.1       20.6     0.267  0.136    
xcore.xrep.xrm1       12.5/0.13/1 10.1       22.6     0.173  0.138     10.1       22.6     0.173  0.138    
xcore.xrep.xrm1s      12.5/0.13/1 39.3       17.5     0.175  0.149     78.1       14.6     0.268  0.159    
xcore.xrep.xrm2       6/0.2/1     39.3       13.0     0.287  0.165     78.1       10.2     0.257  0.192    
xcore.xrep.xd_sw_com  10/0.25/1   0.0        off      0.024  0.129     0.0        off      0.060  0.129    
xcore.xrep.xd_sw_end  10/0.25/1   0.0        off      0.789  0.129     0.0        off      0.789  0.129    
xcore.xrep.xd_m1_rfn  12.5/0.13/1 0.0        off      0.058  0.134     0.0        off      0.097  0.134    
xcore.xrep.xd_m1_end  12.5/0.13/1 0.0        off      0.521  0.134     0.0        off      0.521  0.134    
xcore.xrep.xd_m1s_rfn 12.5/0.13/1 0.0        off      0.003  0.134     0.0        off      0.005  0.134    
xcore.xrep.xd_m1s_end 12.5/0.13/1 0.0        off      0.462  0.134     0.0        off      0.525  0.134    
xcore.xrep.xd_m2_end  6/0.2/1     0.0        off      0.287  0.130     0.0        off      0.257  0.130    
xbias.xen_n           1/0.13/1    0.0        off      0.000  0.407     0.0        off      0.000  0.407    
xbias.xen_p           2/0.13/1    0.0        off      1.080  0.137     0.0        off      1.080  0.137    
xbias.xsw_ref         10/0.13/1   20.0       8.2      0.010  0.193     20.0       8.2      0.010  0.193    
xbias.xpd_ref         1/0.13/1    0.0        off      0.442  0.134     0.0        off      0.442  0.134    
xbias.xpu_pd          1/0.13/1    0.0        off      0.457  0.138     0.0        off      0.457  0.138    
xbias.xinv_n          1/0.13/1    0.0        off      1.080  0.134     0.0        off      0.000  0.407    
xbias.xinv_p          2/0.13/1    0.0        off      0.000  0.497     0.0        off      1.080  0.137    
xbias.xmref           4/1/1       20.0       8.5      0.442  0.216     20.0       8.5      0.442  0.216    
xbias.xmn_p           4/1/1       21.1       8.4      0.623  0.216     21.1       8.4      0.623  0.216    
xbias.xmp_d           162/0.5/6   21.1       20.6     0.457  0.132     21.1       20.6     0.457  0.132    
xbias.xmp_cg          81/0.5/3    10.1       20.3     0.184  0.132     10.1       20.3     0.184  0.132    
xbias.xmp_sink        297/0.5/11  39.3       20.7     0.618  0.132     39.1       20.7     0.555  0.132    
xbias.xmp_sink2       297/0.5/11  0.0        off      0.000  0.132     38.9       20.6     0.507  0.132    
xbias.xsw_sink        40/0.13/4   0.0        off      0.618  0.135     38.9       14.0     0.048  0.158    
xcmfb.xfoot_s         4/0.13/1    3.4        1.6      0.001  0.414     3.4        1.6      0.001  0.414    
xcmfb.xfoot_r         4/0.13/1    3.4        1.6      0.001  0.414     3.4        1.6      0.001  0.414    
xcmfb.xmt             2/1/1       8.4        9.0      0.287  0.210     8.4        9.1      0.283  0.210    
xcmfb.xma             4/1/2       4.2        14.8     0.192  0.156     4.2        14.8     0.196  0.156    
xcmfb.xmb             4/1/2       4.2        14.8     0.260  0.155     4.2        14.8     0.182  0.157    
xcmfb.xmc             2/1/1       4.2        7.5      0.601  0.239     4.2        7.5      0.600  0.239    
xcmfb.xmd             2/1/1       4.2        7.5      0.533  0.239     4.2        7.5      0.615  0.239    
xcmfb.xpu_bleed       1/0.13/1    0.0        off      0.533  0.138     0.0        off      0.615  0.138    
xbleed.xmb_p          80/0.5/8    145.0      9.7      0.210  0.196     286.5      7.0      0.217  0.242    
xbleed.xmb_n          80/0.5/8    145.0      9.7      0.210  0.196     286.5      7.0      0.217  0.242    
===================== =========== ========== ======== ====== ========= ========== ======== ====== =========

======================================================================== ======= =======
Node                                                                     LP      HL
======================================================================== ======= =======
RF node (V)                                                              0.290   0.252  
common node (V)                                                          0.497   0.461  
load common mode (V)                                                     0.870   0.863  
IF output (V)                                                            0.523   0.517  
vb_cg (V)                                                                0.789   0.789  
vb_lo (V)                                                                0.896   0.896  
vb_sink (V)                                                              0.462   0.525  
vb_bleed (V)                                                             0.547   0.465  
common-mode sense tap (V)                                                0.652   0.647  
common-mode reference (V)                                                0.648   0.648  
supply current (mA)                                                      1.086   1.736  
load node capacitance, differential, at 60 MHz (fF, xc_if counted twice) 619.951 632.110
load node capacitance, differential, at 60 MHz, without xc_if (fF)       395.387 407.546
RF node capacitance at 2.44 GHz (fF)                                     281.709 306.905
======================================================================== ======= =======

sylmix_core holds 22 transistors with 112 fingers in all.
