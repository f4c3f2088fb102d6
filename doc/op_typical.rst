Operating point at typical, written by tools/op_table.py. VDS and VDSsat are magnitudes.

================ =========== ========== ======== ====== ========= ========== ======== ====== =========
Device           W/L/ng (um) LP ID (uA) LP gm/ID LP VDS LP VDSsat HL ID (uA) HL gm/ID HL VDS HL VDSsat
================ =========== ========== ======== ====== ========= ========== ======== ====== =========
xcore.xcg.xm1    200/0.13/16 676.7      18.1     0.202  0.141     1333.7     15.1     0.205  0.155    
xcore.xcg.xm2    96/0.2/16   676.7      14.2     0.285  0.151     1333.7     11.1     0.248  0.177    
xcore.xsw.xm3    160/0.25/16 338.3      19.6     0.405  0.125     666.8      16.1     0.427  0.136    
xcore.xsw.xm4    160/0.25/16 338.3      19.6     0.405  0.125     666.8      16.1     0.427  0.136    
xcore.xsw.xdum   20/0.25/2   0.0        off      0.487  0.114     0.0        off      0.454  0.114    
xcore.xld.xsw_p  20/0.13/2   0.0        off      0.307  0.122     315.4      1.0      0.033  0.604    
xcore.xld.xsw_n  20/0.13/2   0.0        off      0.307  0.122     315.4      1.0      0.033  0.604    
xcore.xbuf.xmf_p 120/0.5/12  181.1      19.3     0.644  0.123     180.5      19.3     0.655  0.123    
xcore.xbuf.xmf_n 120/0.5/12  181.1      19.3     0.644  0.123     180.5      19.3     0.655  0.123    
xcore.xbuf.xms_p 30/1/4      181.1      9.6      0.556  0.192     180.5      9.6      0.545  0.192    
xcore.xbuf.xms_n 30/1/4      181.1      9.6      0.556  0.192     180.5      9.6      0.545  0.192    
xbias.xinv_n     1/0.13/1    0.0        off      1.200  0.125     0.0        off      0.000  0.504    
xbias.xinv_p     2/0.13/1    0.0        off      0.000  0.604     0.0        off      1.200  0.124    
xbias.xmref      4/1/1       20.0       10.2     0.409  0.184     20.0       10.2     0.409  0.184    
xbias.xmn_p      4/1/1       22.3       9.8      0.746  0.184     22.3       9.8      0.746  0.184    
xbias.xmp_d      162/0.5/6   22.3       23.8     0.454  0.113     22.3       23.8     0.454  0.113    
xbias.xmp_cg     81/0.5/3    10.9       23.7     0.328  0.113     10.9       23.7     0.328  0.113    
xbias.xmp_sink   297/0.5/11  42.1       24.0     0.755  0.113     41.9       24.0     0.698  0.113    
xbias.xmp_sink2  297/0.5/11  0.0        off      0.000  0.113     41.7       23.9     0.643  0.113    
xbias.xsw_sink   40/0.13/4   0.0        off      0.755  0.122     41.7       15.9     0.054  0.143    
xbias.xrsw       10/0.25/1   10.9       23.0     0.262  0.121     10.9       23.0     0.262  0.121    
xbias.xrm1       12.5/0.13/1 10.9       23.7     0.165  0.129     10.9       23.7     0.165  0.129    
xbias.xrm1s      12.5/0.13/1 42.1       18.1     0.164  0.142     83.6       15.1     0.250  0.153    
xbias.xrm2       6/0.2/1     42.1       14.2     0.282  0.151     83.6       11.1     0.252  0.177    
================ =========== ========== ======== ====== ========= ========== ======== ====== =========

==================================== ======= =======
Node                                 LP      HL
==================================== ======= =======
RF node (V)                          0.285   0.248  
common node (V)                      0.487   0.454  
load node (V)                        0.893   0.881  
IF output (V)                        0.556   0.545  
vb_cg (V)                            0.768   0.768  
vb_lo (V)                            0.872   0.872  
vb_sink (V)                          0.445   0.502  
supply current (mA)                  1.134   1.832  
load node capacitance at 60 MHz (fF) 325.541 266.064
RF node capacitance at 2.44 GHz (fF) 299.475 329.001
==================================== ======= =======

sylmix_core holds 11 transistors with 102 fingers in all.
