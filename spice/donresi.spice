* Donresi top level: analog core, kit cells at the logic boundary, logic from the deck
* The deck includes one donresi_logic: spice/donresi_logic_cosim.spice (d_cosim) or build/logic/donresi_logic.spice (kit cells).
.subckt donresi vin vref clk rst_n pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vdd_logic vss

* clock and power-down gate
xclk_buffer clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
xpd_buffer pd vss vss vdd vdd pd_buffered sky130_fd_sc_hd__buf_2
xrst_buffer rst_n vss vss vdd vdd rst_n_buffered sky130_fd_sc_hd__buf_2
xrun pd_buffered vss vss vdd vdd run sky130_fd_sc_hd__inv_1
xclk_gate clk_buffered run vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
xclk_cmp gclk vss vss vdd vdd clk_cmp sky130_fd_sc_hd__clkbuf_2
xcmp_load cmp vss vss vdd vdd cmp_buffered sky130_fd_sc_hd__buf_2
cwire_gclk gclk vss 20f

* logic
xlogic gclk rst_n_buffered pd_buffered cmp_buffered
+ bdata9 bdata8 bdata7 bdata6 bdata5 bdata4 bdata3 bdata2 bdata1 bdata0 bvalid
+ bsample bboost breset bvcm_en bpreamp_en bcompare bcb2 bcb1 bcb0
+ bfb7 bfb6 bfb5 bfb4 bfb3 bfb2 bfb1 bfb0 vdd_logic vss donresi_logic

* kit buffers between the logic and the pins or analog cells
xbuf_data9 bdata9 vss vss vdd vdd data9 sky130_fd_sc_hd__buf_2
xbuf_data8 bdata8 vss vss vdd vdd data8 sky130_fd_sc_hd__buf_2
xbuf_data7 bdata7 vss vss vdd vdd data7 sky130_fd_sc_hd__buf_2
xbuf_data6 bdata6 vss vss vdd vdd data6 sky130_fd_sc_hd__buf_2
xbuf_data5 bdata5 vss vss vdd vdd data5 sky130_fd_sc_hd__buf_2
xbuf_data4 bdata4 vss vss vdd vdd data4 sky130_fd_sc_hd__buf_2
xbuf_data3 bdata3 vss vss vdd vdd data3 sky130_fd_sc_hd__buf_2
xbuf_data2 bdata2 vss vss vdd vdd data2 sky130_fd_sc_hd__buf_2
xbuf_data1 bdata1 vss vss vdd vdd data1 sky130_fd_sc_hd__buf_2
xbuf_data0 bdata0 vss vss vdd vdd data0 sky130_fd_sc_hd__buf_2
xbuf_valid bvalid vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
xbuf_sample bsample vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_boost bboost vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
xbuf_reset breset vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_vcm_en bvcm_en vss vss vdd vdd vcm_en sky130_fd_sc_hd__buf_2
xbuf_preamp_en bpreamp_en vss vss vdd vdd preamp_en sky130_fd_sc_hd__buf_2
xbuf_compare bcompare vss vss vdd vdd compare sky130_fd_sc_hd__buf_2
xbuf_cb2 bcb2 vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
xbuf_cb1 bcb1 vss vss vdd vdd cb1 sky130_fd_sc_hd__buf_2
xbuf_cb0 bcb0 vss vss vdd vdd cb0 sky130_fd_sc_hd__buf_2
xbuf_fb7 bfb7 vss vss vdd vdd fb7 sky130_fd_sc_hd__buf_2
xbuf_fb6 bfb6 vss vss vdd vdd fb6 sky130_fd_sc_hd__buf_2
xbuf_fb5 bfb5 vss vss vdd vdd fb5 sky130_fd_sc_hd__buf_2
xbuf_fb4 bfb4 vss vss vdd vdd fb4 sky130_fd_sc_hd__buf_2
xbuf_fb3 bfb3 vss vss vdd vdd fb3 sky130_fd_sc_hd__buf_2
xbuf_fb2 bfb2 vss vss vdd vdd fb2 sky130_fd_sc_hd__buf_2
xbuf_fb1 bfb1 vss vss vdd vdd fb1 sky130_fd_sc_hd__buf_2
xbuf_fb0 bfb0 vss vss vdd vdd fb0 sky130_fd_sc_hd__buf_2

* analog core
xcore vin vref clk_cmp sample boost reset vcm_en preamp_en compare
+ cb2 cb1 cb0 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0 pd_buffered cmp vdd vss donresi_core
.ends
