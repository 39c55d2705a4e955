Power-on reset release and trip point on supply ramps
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* chgtol at 0.1 fC: the detector's nodes hold a few fC, and under the default 10 fC the step
* control stopped at decisions with a time step too small
.option method=gear chgtol=1e-16
.param ramp_us=1000

* down_us = 0: the ramp under test starts from a discharged circuit at t = 0.
* down_us > 0: the reset is first powered up (10 us ramp, held 50 us), the supply falls to
* 0 V in 10 us and stays there for down_us, and the ramp under test starts after that
.param down_us=0
.param start_us={down_us > 0 ? 70 + down_us : 0}

* each run ends 100 us after its ramp, and runs the trip copy only on the 1 ms ramp from a
* discharged start, which the trip rows take
.param stop_us={start_us+ramp_us+100} trip_run={ramp_us >= 1000 && down_us == 0}
.csparam stop_time={stop_us*1e-6}
.csparam start_time={start_us*1e-6}
.csparam trip_copy={trip_run}

* supply under test, then held at vdd
.if (down_us > 0)
vramp ramp_source 0 pwl(0 0 10u {vdd} 60u {vdd} 70u 0 {start_us*1e-6} 0 {(start_us+ramp_us)*1e-6} {vdd})
.else
vramp ramp_source 0 pwl(0 0 {ramp_us*1e-6} {vdd})
.endif
rramp ramp_source vdda 10
xpor rst_n vdda 0 por

* the controller's reset input, on a copy of the ramp so that its supply current
* stays out of idle_na
elogic logic_supply 0 ramp_source 0 1
xload reset_buffered rst_n logic_supply 0 sg13g2_buf_2

* second copy on a 1 ms ramp carried to 1.3 V, for the trip point
.if (trip_run)
vtrip trip_source 0 pwl(0 0 1m 1.3)
rtrip trip_source trip_supply 10
xtrip trip_rst_n trip_supply 0 por
etrip_logic trip_logic_supply 0 trip_source 0 1
xtrip_load trip_buffered trip_rst_n trip_logic_supply 0 sg13g2_buf_2
.endif

.control
set num_threads=1
save v(vdda) v(rst_n) i(vramp)
if trip_copy
  save v(trip_supply) v(trip_rst_n)
end
tran 2n $&stop_time 0 0.1u

* every ramp has ended 100 us before the stop, so the last microsecond is the held supply
let held = stop_time - 1u
meas tran supply_end find v(vdda) at=$&held
meas tran reset_end find v(rst_n) at=$&held

* a release counts only if RST_N is still high at the end
let reset_half = v(rst_n) - v(vdda)/2
if reset_end gt 0.9*supply_end
  meas tran release_v find v(vdda) when reset_half=0 rise=last
  echo "release_v = $&release_v"
else
  echo "release_v = never"
end

if trip_copy
  meas tran trip_supply_end find v(trip_supply) at=$&held
  meas tran trip_reset_end find v(trip_rst_n) at=$&held
  let trip_half = v(trip_rst_n) - v(trip_supply)/2
  if trip_reset_end gt 0.9*trip_supply_end
    meas tran trip_v find v(trip_supply) when trip_half=0 rise=last
    echo "trip_v = $&trip_v"
  else
    echo "trip_v = never"
  end
end

* RST_N while the supply of the ramp under test is still below 0.6 V
meas tran below_time when v(vdda)=0.6 rise=last
meas tran rst_low_max_v max v(rst_n) from=$&start_time to=below_time
echo "rst_low_max_v = $&rst_low_max_v"

* static current once released, over the last 50 us of the same transient
if reset_end gt 0.9*supply_end
  let supply_current = -i(vramp)
  let idle_from = stop_time - 50u
  meas tran idle_current avg supply_current from=$&idle_from to=$&stop_time
  let idle_na = idle_current*1e9
  echo "idle_na = $&idle_na"
else
  echo "idle_na = never"
end
* simulation time of this run, for the cpu table of the readme
rusage time
.endc
.end
