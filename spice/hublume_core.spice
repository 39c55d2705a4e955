* hublume analog core: bottom-plate sampled binary cdac, drivers, comparator and power-on reset
* D9 drives the 512-unit plate B10, D0 the one-unit plate B1; B0 is the dummy unit.

.subckt hublume_core VIN VREF VCM VDDA VSS SAMPLE TOPSW EN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ CLKC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL OUT RST_N

* bottom-plate sampling, one switch per plate, scaled so that no plate is slower than 64 units
xs10 VIN B10 SAMPLE VDDA VSS sample_switch m=8
xs9 VIN B9 SAMPLE VDDA VSS sample_switch m=4
xs8 VIN B8 SAMPLE VDDA VSS sample_switch m=2
xs7 VIN B7 SAMPLE VDDA VSS sample_switch
xs6 VIN B6 SAMPLE VDDA VSS sample_switch
xs5 VIN B5 SAMPLE VDDA VSS sample_switch
xs4 VIN B4 SAMPLE VDDA VSS sample_switch
xs3 VIN B3 SAMPLE VDDA VSS sample_switch
xs2 VIN B2 SAMPLE VDDA VSS sample_switch
xs1 VIN B1 SAMPLE VDDA VSS sample_switch
xs0 VIN B0 SAMPLE VDDA VSS sample_switch

* plate drivers
xd10 B10 D9 EN VREF VDDA VSS cdac_driver
xd9 B9 D8 EN VREF VDDA VSS cdac_driver
xd8 B8 D7 EN VREF VDDA VSS cdac_driver
xd7 B7 D6 EN VREF VDDA VSS cdac_driver
xd6 B6 D5 EN VREF VDDA VSS cdac_driver
xd5 B5 D4 EN VREF VDDA VSS cdac_driver
xd4 B4 D3 EN VREF VDDA VSS cdac_driver
xd3 B3 D2 EN VREF VDDA VSS cdac_driver
xd2 B2 D1 EN VREF VDDA VSS cdac_driver
xd1 B1 D0 EN VREF VDDA VSS cdac_driver
xd0 B0 VSS EN VREF VDDA VSS cdac_driver

xdac VX B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS cdac
xtop VX VCM TOPSW VDDA VSS top_switch

xcmp VX VCM CLKC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL OUT VDDA VSS comparator

xpor RST_N VDDA VSS por

* vcm decoupling, 1 pF of mim
xcvcm VCM VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1

* routes between cells, estimates
xwvx VX VSS cparasitic c=20f
xwvin VIN VSS cparasitic c=60f
xwref VREF VSS cparasitic c=60f
xwcm VCM VSS cparasitic c=30f
xwout OUT VSS cparasitic c=5f
xwrst RST_N VSS cparasitic c=5f
.ends hublume_core
