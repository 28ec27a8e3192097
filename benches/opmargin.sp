opmargin: saturation margin of the signal-path transistors at the operating point

* Include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/snogmc_section.spice
.include bench_iref.spice

* Supplies
vdda vdda 0 {vdd}
xireflo iref_lo bench_iref
xirefhi iref_hi bench_iref

* Input at vcm through 1 kOhm a side
elo cm_lo 0 vcm_lo 0 1
ehi cm_hi 0 vcm_hi 0 1
rlop cm_lo inp_lo 1k
rlon cm_lo inn_lo 1k
rhip cm_hi inp_hi 1k
rhin cm_hi inn_hi 1k

* Control lines, awake, range low and high
vpd pd 0 0
vpre pre 0 0
vrlo rng_lo 0 0
vrhi rng_hi 0 {vdd}

* DUT
xlo inp_lo inn_lo olp oln vcm_lo iref_lo pd pre rng_lo vdda 0 snogmc_section
xhi inp_hi inn_hi ohp ohn vcm_hi iref_hi pd pre rng_hi vdda 0 snogmc_section

* Next-stage load and mixer load on vcm
clop olp 0 0.2p
clon oln 0 0.2p
chip ohp 0 0.2p
chin ohn 0 0.2p
ivlo vcm_lo 0 10n
ivhi vcm_hi 0 10n

* Control
* Each figure is the least VDS minus vdsat, in mV, over Gm1, Gm3, Gm4 and GmQ
* in both ranges. Slice B counts only in the 2 MHz range, where it conducts.
* The range switches work in triode and are left out.
.control
set num_threads=1
op

* Cells of both sections, and those where slice B conducts
set cells = ( xlo.xcore.xbiquad.xgm1 xlo.xcore.xbiquad.xgm3 xlo.xcore.xbiquad.xgm4 xlo.xcore.xgmq xhi.xcore.xbiquad.xgm1 xhi.xcore.xbiquad.xgm3 xhi.xcore.xbiquad.xgm4 xhi.xcore.xgmq )
set cells_b = ( xhi.xcore.xbiquad.xgm1 xhi.xcore.xbiquad.xgm3 xhi.xcore.xbiquad.xgm4 xhi.xcore.xgmq )

* Input pairs
let least = 10
foreach cell $cells
  foreach device x1.xmipa x1.xmina
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
foreach cell $cells_b
  foreach device x1.xmipb x1.xminb
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_pair_mv = 1000 * least
print margin_pair_mv

* Tails
let least = 10
foreach cell $cells
  foreach device x1.xmtpa x1.xmtna
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
foreach cell $cells_b
  foreach device x1.xmtpb x1.xmtnb
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_tail_mv = 1000 * least
print margin_tail_mv

* Sinks
let least = 10
foreach cell $cells
  foreach device x1.xmkpa x1.xmkna
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
foreach cell $cells_b
  foreach device x1.xmkpb x1.xmknb
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_sink_mv = 1000 * least
print margin_sink_mv

* N cascodes
let least = 10
foreach cell $cells
  foreach device x1.xmcnp x1.xmcnn
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_ncas_mv = 1000 * least
print margin_ncas_mv

* Fixed folding sources
let least = 10
foreach cell $cells
  foreach device x1.xmfpa x1.xmfna
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
foreach cell $cells_b
  foreach device x1.xmfpb x1.xmfnb
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_fold_mv = 1000 * least
print margin_fold_mv

* Steered folding sources
let least = 10
foreach cell $cells
  foreach device x1.xmspa x1.xmsna
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
foreach cell $cells_b
  foreach device x1.xmspb x1.xmsnb
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_steer_mv = 1000 * least
print margin_steer_mv

* P cascodes
let least = 10
foreach cell $cells
  foreach device x1.xmcpp x1.xmcpn
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_pcas_mv = 1000 * least
print margin_pcas_mv

* CMFB sense devices, signal side
let least = 10
foreach cell $cells
  foreach device x2.xmsp x2.xmsn
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_sense_mv = 1000 * least
print margin_sense_mv

* CMFB sense devices, vcm side
let least = 10
foreach cell $cells
  foreach device x2.xmrp x2.xmrn
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_ref_mv = 1000 * least
print margin_ref_mv

* CMFB tails
let least = 10
foreach cell $cells
  foreach device x2.xmtp x2.xmtn
    let margin = abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let least = (margin lt least) * margin + (margin ge least) * least
  end
end
let margin_cmtail_mv = 1000 * least
print margin_cmtail_mv

* Lines that set the margins
let vcm_v = v(vcm_lo)
let vst_1m_v = v(xlo.xcore.xbiquad.xgm1.vst)
let vst_2m_v = v(xhi.xcore.xbiquad.xgm1.vst)
print vcm_v vst_1m_v vst_2m_v
.endc

.end
