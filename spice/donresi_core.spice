* Donresi analog core: array, switches, comparator and bias
.subckt donresi_core vin vref clk_cmp sample boost reset vcm_en preamp_en compare
+ cb2 cb1 cb0 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0 pd cmp vdd vss

* input gates and coarse switches
xsample vin bc3 bc2 bc1 bc0 sample boost vdd vss sample_gate
xcoarse2a bc3 vref sample cb2 vdd vss coarse_switch
xcoarse2b bc3 vref sample cb2 vdd vss coarse_switch
xcoarse2c bc3 vref sample cb2 vdd vss coarse_switch
xcoarse2d bc3 vref sample cb2 vdd vss coarse_switch
xcoarse1a bc2 vref sample cb1 vdd vss coarse_switch
xcoarse1b bc2 vref sample cb1 vdd vss coarse_switch
xcoarse0 bc1 vref sample cb0 vdd vss coarse_switch
* the terminator only ever goes to vss in conversion
xterminator bc0 vref sample vss vdd vss coarse_switch

* fine DAC switches
xfine7 bf7 vref fb7 vdd vss fine_switch
xfine6 bf6 vref fb6 vdd vss fine_switch
xfine5 bf5 vref fb5 vdd vss fine_switch
xfine4 bf4 vref fb4 vdd vss fine_switch
xfine3 bf3 vref fb3 vdd vss fine_switch
xfine2 bf2 vref fb2 vdd vss fine_switch
xfine1 bf1 vref fb1 vdd vss fine_switch
xfine0 bf0 vref fb0 vdd vss fine_switch

* array, reset, comparator, bias
xarray vtop vx vhold bc3 bc2 bc1 bc0 bf7 bf6 bf5 bf4 bf3 bf2 bf1 bf0 vss cap_array
xreset vtop vhold vx vcm reset sample vdd vss reset_switch
xcomparator vtop vhold clk_cmp compare preamp_en ibias cmp vdd vss comparator
xbias vref vcm ibias vcm_en pd vdd vss bias

* Wires between the array's pins and its neighbours, estimated until those cells are drawn.
* The array's own wiring (vx, vx to vtop, the bottom-plate buses) comes from its extraction.
cwire_vtop vtop vss 15f
cwire_vhold vhold vss 10f
cwire_vx vx vss 2f
cwire_bc3 bc3 vss 5f
cwire_bc2 bc2 vss 5f
cwire_bc1 bc1 vss 5f
cwire_bc0 bc0 vss 5f

* estimated wire loads
cwire_vref vref vss 60f
cwire_clk clk_cmp vss 15f
.ends
