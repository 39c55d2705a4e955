* a core with its array after two switches and a driver, and a cell ahead of it that is not the core
.subckt other A B
xs1 A B sample_switch
.ends other

.subckt hublume_core VIN VREF VSS
* sampling
xs1 VIN B1 SAMPLE VDDA VSS sample_switch m = 8
xs0 VIN B0 SAMPLE
+ VDDA VSS sample_switch

xd1 B1 D0 EN VREF VDDA VSS cdac_driver
xdac VX B1 B0 VSS cdac
xcmp VX VCM CLKC OUT VDDA VSS comparator
.ends hublume_core
