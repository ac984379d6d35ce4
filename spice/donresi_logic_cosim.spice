* Donresi logic through d_cosim, with no supply current
* The deck defines the models donresi_cosim (d_cosim), donresi_in (adc_bridge) and donresi_out (dac_bridge).
.subckt donresi_logic clk rst_n pd cmp data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ sample boost reset vcm_en preamp_en compare cb2 cb1 cb0 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0 vdd vss
ain [clk rst_n pd cmp] [dclk drst_n dpd dcmp] donresi_in
alogic [dclk drst_n dpd dcmp]
+ [ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid
+  dsample dboost dreset dvcm_en dpreamp_en dcompare dcb2 dcb1 dcb0
+  dfb7 dfb6 dfb5 dfb4 dfb3 dfb2 dfb1 dfb0] donresi_cosim
aout [ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid
+  dsample dboost dreset dvcm_en dpreamp_en dcompare dcb2 dcb1 dcb0
+  dfb7 dfb6 dfb5 dfb4 dfb3 dfb2 dfb1 dfb0]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+  sample boost reset vcm_en preamp_en compare cb2 cb1 cb0
+  fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0] donresi_out
.ends
