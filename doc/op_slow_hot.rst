Operating point at slow_hot, written by tools/op_table.py. VDS and VDSsat are magnitudes.

================ =========== ========== ======== ====== ========= ========== ======== ====== =========
Device           W/L/ng (um) LP ID (uA) LP gm/ID LP VDS LP VDSsat HL ID (uA) HL gm/ID HL VDS HL VDSsat
================ =========== ========== ======== ====== ========= ========== ======== ====== =========
xcore.xcg.xm1    200/0.13/16 630.3      17.5     0.159  0.150     1230.1     14.5     0.161  0.163    
xcore.xcg.xm2    128/1/16    630.3      8.5      0.260  0.220     1230.1     5.8      0.222  0.279    
xcore.xsw.xm3    160/0.25/16 315.2      17.7     0.276  0.143     615.0      14.6     0.299  0.154    
xcore.xsw.xm4    160/0.25/16 315.2      17.7     0.276  0.143     615.0      14.6     0.299  0.154    
xcore.xld.xsw_p  20/0.13/2   0.0        off      0.385  0.135     289.7      1.4      0.043  0.494    
xcore.xld.xsw_n  20/0.13/2   0.0        off      0.385  0.135     289.7      1.4      0.043  0.494    
xcore.xbuf.xmf_p 40/0.5/4    162.1      11.8     0.774  0.165     161.3      11.8     0.785  0.164    
xcore.xbuf.xmf_n 40/0.5/4    162.1      11.8     0.774  0.165     161.3      11.8     0.785  0.164    
xcore.xbuf.xms_p 30/1/4      162.1      8.3      0.306  0.225     161.3      8.3      0.295  0.225    
xcore.xbuf.xms_n 30/1/4      162.1      8.3      0.306  0.225     161.3      8.3      0.295  0.225    
xbias.xinv_n     1/0.13/1    0.0        off      1.080  0.134     0.0        off      0.000  0.407    
xbias.xinv_p     2/0.13/1    0.0        off      0.000  0.497     0.0        off      1.080  0.137    
xbias.xmref      4/1/1       20.0       8.5      0.442  0.216     20.0       8.5      0.442  0.216    
xbias.xmn_p      4/1/1       21.1       8.4      0.623  0.216     21.1       8.4      0.623  0.216    
xbias.xmp_d      162/0.5/6   21.1       20.6     0.457  0.132     21.1       20.6     0.457  0.132    
xbias.xmp_cg     81/0.5/3    10.3       20.4     0.262  0.132     10.3       20.4     0.262  0.132    
xbias.xmp_sink   297/0.5/11  39.4       20.7     0.649  0.132     39.1       20.7     0.550  0.132    
xbias.xmp_sink2  297/0.5/11  0.0        off      0.000  0.132     38.9       20.6     0.505  0.132    
xbias.xsw_sink   40/0.13/4   0.0        off      0.649  0.135     38.9       13.7     0.045  0.159    
xbias.xrsw       10/0.25/1   10.3       20.6     0.308  0.136     10.3       20.6     0.308  0.136    
xbias.xrm1       12.5/0.13/1 10.3       22.5     0.134  0.138     10.3       22.5     0.134  0.138    
xbias.xrm1s      12.5/0.13/1 39.4       17.5     0.170  0.150     78.0       14.6     0.295  0.159    
xbias.xrm2       8/1/1       39.4       8.5      0.261  0.220     78.0       5.9      0.234  0.279    
================ =========== ========== ======== ====== ========= ========== ======== ====== =========

==================================== ======= =======
Node                                 LP      HL
==================================== ======= =======
RF node (V)                          0.260   0.222  
common node (V)                      0.419   0.384  
load node (V)                        0.695   0.683  
IF output (V)                        0.306   0.295  
vb_cg (V)                            0.761   0.761  
vb_lo (V)                            0.818   0.818  
vb_sink (V)                          0.431   0.530  
supply current (mA)                  1.045   1.682  
load node capacitance at 60 MHz (fF) 293.545 262.975
RF node capacitance at 2.44 GHz (fF) 374.649 519.474
==================================== ======= =======

sylmix_core holds 10 transistors with 84 fingers in all.
