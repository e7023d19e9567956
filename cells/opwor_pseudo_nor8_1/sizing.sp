* opwor_pseudo_nor8_1 sizing sweep, driven delay and ratio proofs

* corner (1 tt, 2 ss, 3 sf, 4 fs, 5 ff), supply and widths in um, all set by the control block
.param corner=1 vdd=1.2
.param wpd=0.8 wpu=0.45 wdis=0.8 wn1=1.0 wp1=2.0 wn2=1.6 wp2=2.6

* A .lib line is read whether or not an .if holds, so each corner keeps its models in its
* own wrapper and kit picks the wrapper named by the corner parameter. Kind 0 is
* sg13_lv_nmos, 1 is sg13_lv_pmos and 2 is the extracted sg13g2_buf_1 (d=X g=A s=VDD b=VSS).
.subckt kit_tt d g s b w=1u ng=1 kind=0 as=0 ad=0 ps=0 pd=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../build/study/extracted/sg13g2_buf_1.spice
.if (kind == 0)
xn d g s b sg13_lv_nmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.elseif (kind == 1)
xp d g s b sg13_lv_pmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.else
xb d g s b sg13g2_buf_1
.endif
.ends

.subckt kit_ss d g s b w=1u ng=1 kind=0 as=0 ad=0 ps=0 pd=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include ../../build/study/extracted/sg13g2_buf_1.spice
.if (kind == 0)
xn d g s b sg13_lv_nmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.elseif (kind == 1)
xp d g s b sg13_lv_pmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.else
xb d g s b sg13g2_buf_1
.endif
.ends

.subckt kit_sf d g s b w=1u ng=1 kind=0 as=0 ad=0 ps=0 pd=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf
.include ../../build/study/extracted/sg13g2_buf_1.spice
.if (kind == 0)
xn d g s b sg13_lv_nmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.elseif (kind == 1)
xp d g s b sg13_lv_pmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.else
xb d g s b sg13g2_buf_1
.endif
.ends

.subckt kit_fs d g s b w=1u ng=1 kind=0 as=0 ad=0 ps=0 pd=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_fs
.include ../../build/study/extracted/sg13g2_buf_1.spice
.if (kind == 0)
xn d g s b sg13_lv_nmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.elseif (kind == 1)
xp d g s b sg13_lv_pmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.else
xb d g s b sg13g2_buf_1
.endif
.ends

.subckt kit_ff d g s b w=1u ng=1 kind=0 as=0 ad=0 ps=0 pd=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include ../../build/study/extracted/sg13g2_buf_1.spice
.if (kind == 0)
xn d g s b sg13_lv_nmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.elseif (kind == 1)
xp d g s b sg13_lv_pmos w={w} l=0.13u ng={ng} as={as} ad={ad} ps={ps} pd={pd} pre_layout=0
.else
xb d g s b sg13g2_buf_1
.endif
.ends

.subckt kit d g s b w=1u ng=1 kind=0 as=0 ad=0 ps=0 pd=0
.if (corner == 1)
x d g s b kit_tt w={w} ng={ng} kind={kind} as={as} ad={ad} ps={ps} pd={pd}
.elseif (corner == 2)
x d g s b kit_ss w={w} ng={ng} kind={kind} as={as} ad={ad} ps={ps} pd={pd}
.elseif (corner == 3)
x d g s b kit_sf w={w} ng={ng} kind={kind} as={as} ad={ad} ps={ps} pd={pd}
.elseif (corner == 4)
x d g s b kit_fs w={w} ng={ng} kind={kind} as={as} ad={ad} ps={ps} pd={pd}
.else
x d g s b kit_ff w={w} ng={ng} kind={kind} as={as} ad={ad} ps={ps} pd={pd}
.endif
.ends

* Sized copy of the schematic. Devices are post-layout (pre_layout=0) because the wiring
* is added here. The pull-downs and the disable device share their diffusions on one row,
* so they take the extracted 0.19 um of diffusion a side. An inverter NMOS above 2.0 um
* or a PMOS above 3.0 um is drawn as two fingers.
.subckt pseudo_nor8_sized A0 A1 A2 A3 A4 A5 A6 A7 Y EN_N VDD VSS
+ wpd=0.8 wpu=0.45 wdis=0.8 wn1=1.0 wp1=2.0 wn2=1.6 wp2=2.6

* pull-up, on while EN_N is low
xp0 RATIO EN_N VDD VDD kit kind=1 w={wpu*1u} ng={wpu > 3.0 ? 2 : 1}

* pull-downs
xn0 RATIO A0 VSS VSS kit kind=0 w={wpd*1u}
+ as={wpd*0.19p} ad={wpd*0.19p} ps={(wpd+0.38)*1u} pd={(wpd+0.38)*1u}
xn1 RATIO A1 VSS VSS kit kind=0 w={wpd*1u}
+ as={wpd*0.19p} ad={wpd*0.19p} ps={(wpd+0.38)*1u} pd={(wpd+0.38)*1u}
xn2 RATIO A2 VSS VSS kit kind=0 w={wpd*1u}
+ as={wpd*0.19p} ad={wpd*0.19p} ps={(wpd+0.38)*1u} pd={(wpd+0.38)*1u}
xn3 RATIO A3 VSS VSS kit kind=0 w={wpd*1u}
+ as={wpd*0.19p} ad={wpd*0.19p} ps={(wpd+0.38)*1u} pd={(wpd+0.38)*1u}
xn4 RATIO A4 VSS VSS kit kind=0 w={wpd*1u}
+ as={wpd*0.19p} ad={wpd*0.19p} ps={(wpd+0.38)*1u} pd={(wpd+0.38)*1u}
xn5 RATIO A5 VSS VSS kit kind=0 w={wpd*1u}
+ as={wpd*0.19p} ad={wpd*0.19p} ps={(wpd+0.38)*1u} pd={(wpd+0.38)*1u}
xn6 RATIO A6 VSS VSS kit kind=0 w={wpd*1u}
+ as={wpd*0.19p} ad={wpd*0.19p} ps={(wpd+0.38)*1u} pd={(wpd+0.38)*1u}
xn7 RATIO A7 VSS VSS kit kind=0 w={wpd*1u}
+ as={wpd*0.19p} ad={wpd*0.19p} ps={(wpd+0.38)*1u} pd={(wpd+0.38)*1u}

* disable, holds RATIO low while EN_N is high
xn8 RATIO EN_N VSS VSS kit kind=0 w={wdis*1u}
+ as={wdis*0.19p} ad={wdis*0.19p} ps={(wdis+0.38)*1u} pd={(wdis+0.38)*1u}

* buffer to full swing
xp1 RB RATIO VDD VDD kit kind=1 w={wp1*1u} ng={wp1 > 3.0 ? 2 : 1}
xn9 RB RATIO VSS VSS kit kind=0 w={wn1*1u} ng={wn1 > 2.0 ? 2 : 1}
xp2 Y RB VDD VDD kit kind=1 w={wp2*1u} ng={wp2 > 3.0 ? 2 : 1}
xn10 Y RB VSS VSS kit kind=0 w={wn2*1u} ng={wn2 > 2.0 ? 2 : 1}

* Wiring is every C line of build/extracted/opwor_pseudo_nor8_1.spice that touches the net,
* summed and taken to ground: RATIO 2.893 fF, RB 1.416 fF, Y 0.857 fF.
cratio RATIO VSS 2.893f
crb RB VSS 1.416f
cy Y VSS 0.857f
.ends

* separate the supplies, so the cell current is its own
vbuffer supply_buffer 0 {vdd}
vcell supply_cell 0 {vdd}

* Ramp of 100 ps from 20% to 80%, so 166.7 ps from rail to rail. The DC value serves the
* operating points, the ramp the transient.
vsource source 0 dc 0 pwl(0 0 0.5n 0 0.6667n {vdd} 3n {vdd} 3.1667n 0)

* hold A1 to A7 and EN_N low for the transient
vrest rest 0 0
venable enable 0 0

* drive A0 from the kit buffer, 20 fF on Y
xbuffer a0 source supply_buffer 0 kit kind=2
xcell a0 rest rest rest rest rest rest rest y enable supply_cell 0 pseudo_nor8_sized
+ wpd={wpd} wpu={wpu} wdis={wdis} wn1={wn1} wp1={wp1} wn2={wn2} wp2={wp2}
cload y 0 20f

* copy the NMOS that RATIO drives, for its threshold
vdrain drain 0 {vdd}
vgate gate 0 0
xthreshold drain gate 0 0 kit kind=0 w={wn1*1u} ng={wn1 > 2.0 ? 2 : 1}

.control
set noaskquit

* set supply and temperature by corner
set corner_supplies = ( 1.2 1.08 1.2 1.2 1.2 )
set corner_temperatures = ( 25 125 125 125 125 )

* start the point lists with today's sizes
set point_wpd = ( 0.8 )
set point_wpu = ( 0.45 )
set point_wdis = ( 0.8 )
set point_wn1 = ( 1.0 )
set point_wp1 = ( 2.0 )
set point_wn2 = ( 1.6 )
set point_wp2 = ( 2.6 )
set point_skew = ( 1 )

* Add the slice grid. The pull-down and the pull-up go in pairs, so the pull-up stays near
* the widest that keeps 50 mV of ratio margin at ff, which is the tightest corner.
set pair_wpd = ( 1.0 1.0 1.2 1.2 1.2 1.4 1.4 1.4 1.4 )
set pair_wpu = ( 0.6 0.7 0.75 0.85 0.9 0.9 0.95 1.0 1.05 )
foreach pair 1 2 3 4 5 6 7 8 9
  foreach wn1 1.6 2.0
    set skew = 1
    foreach wp1 1.5 2.0 2.5
      foreach wn2 1.6 2.0
        foreach wp2 2.6 3.0
          set point_wpd = ( $point_wpd $pair_wpd[$pair] )
          set point_wpu = ( $point_wpu $pair_wpu[$pair] )
          set point_wdis = ( $point_wdis 0.8 )
          set point_wn1 = ( $point_wn1 $wn1 )
          set point_wp1 = ( $point_wp1 $wp1 )
          set point_wn2 = ( $point_wn2 $wn2 )
          set point_wp2 = ( $point_wp2 $wp2 )
          set point_skew = ( $point_skew $skew )
          set skew = 0
        end
      end
    end
  end
end

* Add one step past the slice: two-finger inverters, and pull-downs that would need the
* input pads moved.
set pair_wpd = ( 1.4 1.6 1.8 )
set pair_wpu = ( 0.95 1.15 1.3 )
foreach pair 1 2 3
  foreach wn1 2.6 3.2
    set skew = 1
    foreach wp1 3.0 4.0
      foreach wp2 4.4 5.2
        set point_wpd = ( $point_wpd $pair_wpd[$pair] )
        set point_wpu = ( $point_wpu $pair_wpu[$pair] )
        set point_wdis = ( $point_wdis 0.8 )
        set point_wn1 = ( $point_wn1 $wn1 )
        set point_wp1 = ( $point_wp1 $wp1 )
        set point_wn2 = ( $point_wn2 2.6 )
        set point_wp2 = ( $point_wp2 $wp2 )
        set point_skew = ( $point_skew $skew )
        set skew = 0
      end
    end
  end
end

* number the points
set point_index = ( )
let count = 0
foreach wpd $point_wpd
  let count = count + 1
  set point_index = ( $point_index "$&count" )
end
echo "sizing: $#point_index points, tt and ss for each, sf fs ff when the ratio sizes change"

* Columns: widths in um; fall (Y falling), rise, worst and the buffer's own delays in ps;
* low level of RATIO, threshold and margin in mV; off (EN_N high, worse of all inputs low
* and all high) in nA; on (EN_N low, A0 high) in uA; sf fs ff ratio margins in mV.
echo "point wpd wpu wdis wn1 wp1 wn2 wp2 tt_fall tt_rise tt_worst tt_buffer_rise tt_buffer_fall tt_low tt_threshold tt_margin tt_off tt_on ss_fall ss_rise ss_worst ss_buffer_rise ss_buffer_fall ss_low ss_threshold ss_margin ss_off ss_on sf_margin fs_margin ff_margin"

foreach index $point_index

  * set the sizes
  set size = "$point_wpd[$index] $point_wpu[$index] $point_wdis[$index] $point_wn1[$index]"
  set size = "$size $point_wp1[$index] $point_wn2[$index] $point_wp2[$index]"
  alterparam wpd=$point_wpd[$index]
  alterparam wpu=$point_wpu[$index]
  alterparam wdis=$point_wdis[$index]
  alterparam wn1=$point_wn1[$index]
  alterparam wp1=$point_wp1[$index]
  alterparam wn2=$point_wn2[$index]
  alterparam wp2=$point_wp2[$index]

  * The ratio margin hangs on wpd, wpu and wn1 only, so the skew corners run when those change.
  set corners = ( 1 2 )
  if $point_skew[$index]
    set corners = ( 3 4 5 1 2 )
    set skew = ""
  end
  set line = ""

  foreach corner $corners
    set supply = $corner_supplies[$corner]
    alterparam corner=$corner
    alterparam vdd=$supply
    reset
    option temp=$corner_temperatures[$corner]

    * take the low level of RATIO and the ratioed current with A0 high
    alter vsource dc = $supply
    op
    let low = v(xcell.ratio)
    let on = -i(vcell)
    set low = "$&low"
    set on = "$&on"

    * take the disabled current with every input low, then every input high
    alter vsource dc = 0
    alter venable dc = $supply
    op
    let off = -i(vcell)
    set off = "$&off"
    alter vsource dc = $supply
    alter vrest dc = $supply
    op
    let off = -i(vcell)
    if off > $off
      set off = "$&off"
    end
    alter vsource dc = 0
    alter vrest dc = 0
    alter venable dc = 0

    * Find the gate voltage for 100 nA times W/L, interpolated in log current, first in
    * 10 mV steps, then in 1 mV steps on the same grid as a full 1 mV sweep.
    let target = log10(100n * $point_wn1[$index] / 0.13)
    set target = "$&target"
    dc vgate 0 $supply 0.01
    let current = log10(-i(vdrain))
    meas dc coarse find v(gate) when current=$target
    let start = floor(coarse * 100) / 100 - 0.01
    let stop = start + 0.03
    dc vgate $&start $&stop 0.001
    let current = log10(-i(vdrain))
    meas dc threshold find v(gate) when current=$target
    let margin = floor((threshold - $low) * 1e4 + 0.5) / 10
    let threshold = floor(threshold * 1e4 + 0.5) / 10
    set threshold = "$&threshold"
    set margin = "$&margin"

    if $corner > 2
      set skew = "$skew $margin"
    else

      * run both edges and take the delays from the ramp's 50%
      let half = $supply / 2
      set half = "$&half"
      tran 10p 5.5n
      meas tran fall trig v(source) val=$half rise=1 targ v(y) val=$half fall=1
      meas tran rise trig v(source) val=$half fall=1 targ v(y) val=$half rise=1
      meas tran buffer_rise trig v(source) val=$half rise=1 targ v(a0) val=$half rise=1
      meas tran buffer_fall trig v(source) val=$half fall=1 targ v(a0) val=$half fall=1

      * round the figures into the line
      let fall = floor(fall * 1e13 + 0.5) / 10
      let rise = floor(rise * 1e13 + 0.5) / 10
      let worst = fall
      if rise > fall
        let worst = rise
      end
      let buffer_rise = floor(buffer_rise * 1e13 + 0.5) / 10
      let buffer_fall = floor(buffer_fall * 1e13 + 0.5) / 10
      let low = floor($low * 1e4 + 0.5) / 10
      let off = floor($off * 1e11 + 0.5) / 100
      let on = floor($on * 1e8 + 0.5) / 100
      set line = "$line $&fall $&rise $&worst $&buffer_rise $&buffer_fall"
      set line = "$line $&low $threshold $margin $&off $&on"
    end
  end

  echo "point $size $line $skew"

  * Drop the plots, because a long sweep otherwise slows as they pile up.
  destroy all
end
.endc

.end
