* mirror_tb.sp - nanobias_mirror at one corner, ideal itrim
*------------------------------------------------------------------------------
* mirror_tb.sp
* Output error of the mirror against 2 x itrim
*------------------------------------------------------------------------------

.param iref = 10n
.param vlow = 1

*------------------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vss      vss     0       0
Iref     vdd     itrim   {iref}
Ven      en_src  0       {vdd}
Ren      en_src  rep_en  1k

*------------------------------------------------------------------------------
* Output holds, 0.2 V or VDD - 0.9 V
*------------------------------------------------------------------------------
Vo0      out0    0       {vlow*0.2 + (1-vlow)*(vdd-0.9)}
Vo1      out1    0       {vlow*0.2 + (1-vlow)*(vdd-0.9)}
Vo2      out2    0       {vlow*0.2 + (1-vlow)*(vdd-0.9)}
Vo3      out3    0       {vlow*0.2 + (1-vlow)*(vdd-0.9)}
Vor      rep     0       {vlow*0.2 + (1-vlow)*(vdd-0.9)}

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
X1 vdd vss itrim rep_en out0 out1 out2 out3 rep vnr vnrc nanobias_mirror
Cw_vnr   vnr     vss     10f
Cw_vnrc  vnrc    vss     10f

.control
set num_threads=1
option numdgt=7
foreach current 7.4n 10n 13.4n
  foreach low 1 0
    alterparam iref = $current
    alterparam vlow = $low
    reset
    save all @m.x1.xmsc.msky130_fd_pr__pfet_01v8[id] @m.x1.xmb_16.msky130_fd_pr__pfet_01v8[id])
    destroy all
    op
    if length(v(itrim)) = 0
      echo "ERROR operating point failed at itrim $current"
    else
      let target = 2 * $current
      let e0 = (i(vo0) / target - 1) * 100
      let e1 = (i(vo1) / target - 1) * 100
      let e2 = (i(vo2) / target - 1) * 100
      let e3 = (i(vo3) / target - 1) * 100
      let er = (i(vor) / target - 1) * 100
      let isink = abs(@m.x1.xmsc.msky130_fd_pr__pfet_01v8[id])
      let esink = (isink / $current - 1) * 100
      let ibias = abs(@m.x1.xmb_16.msky130_fd_pr__pfet_01v8[id])
      echo "itrim = $current  vlow = $low  v(out0) = $&v(out0)"
      echo "  error_pct out0 = $&e0  out1 = $&e1  out2 = $&e2  out3 = $&e3  rep = $&er"
      echo "  vnr reference = $&isink  error_pct = $&esink  bias = $&ibias"
      echo "  nodes itrim = $&v(itrim)  vp = $&v(x1.vp)  vnr = $&v(vnr)  vnrc = $&v(vnrc)"
      echo "  nodes yp = $&v(x1.yp)  yo0 = $&v(x1.yo0)  xn2 = $&v(x1.xn2)  xr = $&v(x1.xr)  ys = $&v(x1.ys)"
    end
  end
end
.endc
.end
