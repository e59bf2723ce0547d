drain current of one lv PMOS, fresh, with a series gate source and with delvto
.lib cornerMOSlv.lib mos_tt
.temp @{temperature}

@{fresh}
@{series}
VSUPPLY supply 0 @{supply}
VGATE gate 0 0
VFRESH drain_fresh 0 0
VSERIES drain_series 0 0
VDELVTO drain_delvto 0 0
XFRESH drain_fresh gate supply supply @{fresh_name}
XSERIES drain_series gate supply supply @{series_name}
XDELVTO drain_delvto gate supply supply @{fresh_name}

.control
set num_threads=1

* the wrapper fixes delvto at 0, so it is set on the compiled instance
alter @@n.xdelvto.@{device}.nsg13_lv_pmos[delvto] = @{shift}
op

* read delvto back to show that alter reached it
let delvto_fresh = @@n.xfresh.@{device}.nsg13_lv_pmos[delvto]
let delvto_altered = @@n.xdelvto.@{device}.nsg13_lv_pmos[delvto]
write @{raw} i(vfresh) i(vseries) i(vdelvto) delvto_fresh delvto_altered
quit
.endc
.end
