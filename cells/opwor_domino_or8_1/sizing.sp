* opwor_domino_or8_1 sizing sweep, driven through sg13g2_buf_1 into 20 fF

* python -m opwor.sizing opwor_domino_or8_1 adds the corner's models, temperature, vdd and the extracted driver.
* Widths are per device. Wiring on X, F and Y is the drawn cell's, from signoff extract at the chosen sizes (3.85, 3.25 and 1.94 fF).
* The compound form has no layout, so its two X nodes take 2.4 fF each, about the share of the strap and risers that each would keep.
.param wev=1.4u wft=2.4u wpre=1.0u wkeep=0.3u wpi=2.25u wni=0.6u

* single eight-input node, precharge and inverter each as two fingers
.subckt single A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK VDD VSS
xp0 X PCLK VDD VDD sg13_lv_pmos w={wpre} l=0.13u
xp3 X PCLK VDD VDD sg13_lv_pmos w={wpre} l=0.13u
xp1 X Y VDD VDD sg13_lv_pmos w={wkeep} l=0.40u
xn0 X A0 F VSS sg13_lv_nmos w={wev} l=0.13u
xn1 X A1 F VSS sg13_lv_nmos w={wev} l=0.13u
xn2 X A2 F VSS sg13_lv_nmos w={wev} l=0.13u
xn3 X A3 F VSS sg13_lv_nmos w={wev} l=0.13u
xn4 X A4 F VSS sg13_lv_nmos w={wev} l=0.13u
xn5 X A5 F VSS sg13_lv_nmos w={wev} l=0.13u
xn6 X A6 F VSS sg13_lv_nmos w={wev} l=0.13u
xn7 X A7 F VSS sg13_lv_nmos w={wev} l=0.13u
xn8 F PCLK VSS VSS sg13_lv_nmos w={wft} l=0.13u
xp2 Y X VDD VDD sg13_lv_pmos w={wpi} l=0.13u
xp4 Y X VDD VDD sg13_lv_pmos w={wpi} l=0.13u
xn9 Y X VSS VSS sg13_lv_nmos w={wni} l=0.13u
xn10 Y X VSS VSS sg13_lv_nmos w={wni} l=0.13u
cx X VSS 3.85f
cf F VSS 3.25f
cy Y VSS 1.94f
.ends

* compound form: two four-input nodes into a NAND2, whose series pull-downs are twice wni each
.subckt compound A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK VDD VSS
xp0 X1 PCLK VDD VDD sg13_lv_pmos w={wpre} l=0.13u
xp1 X1 Y VDD VDD sg13_lv_pmos w={wkeep} l=0.40u
xp2 X2 PCLK VDD VDD sg13_lv_pmos w={wpre} l=0.13u
xp3 X2 Y VDD VDD sg13_lv_pmos w={wkeep} l=0.40u
xn0 X1 A0 F VSS sg13_lv_nmos w={wev} l=0.13u
xn1 X1 A1 F VSS sg13_lv_nmos w={wev} l=0.13u
xn2 X1 A2 F VSS sg13_lv_nmos w={wev} l=0.13u
xn3 X1 A3 F VSS sg13_lv_nmos w={wev} l=0.13u
xn4 X2 A4 F VSS sg13_lv_nmos w={wev} l=0.13u
xn5 X2 A5 F VSS sg13_lv_nmos w={wev} l=0.13u
xn6 X2 A6 F VSS sg13_lv_nmos w={wev} l=0.13u
xn7 X2 A7 F VSS sg13_lv_nmos w={wev} l=0.13u
xn8 F PCLK VSS VSS sg13_lv_nmos w={wft} l=0.13u
xp4 Y X1 VDD VDD sg13_lv_pmos w={wpi} l=0.13u
xp5 Y X2 VDD VDD sg13_lv_pmos w={wpi} l=0.13u
xn9 Y X1 M VSS sg13_lv_nmos w={2*wni} l=0.13u
xn10 M X2 VSS VSS sg13_lv_nmos w={2*wni} l=0.13u
cx1 X1 VSS 2.4f
cx2 X2 VSS 2.4f
cf F VSS 3.25f
cy Y VSS 2.4f
.ends

* supplies; the driver has its own
vdd VDD 0 {vdd}
vdriver VDRIVER 0 {vdd}
vss VSS 0 0

* PCLK rises, A0 fires through the driver, then PCLK falls, all 100 ps from 20% to 80%
vclk PCLK 0 pwl(0 0 1n 0 1.1667n {vdd} 4n {vdd} 4.1667n 0)
vin IN 0 pwl(0 0 2n 0 2.1667n {vdd} 3n {vdd} 3.1667n 0)
xdriver1 A1 IN VDRIVER VSS sg13g2_buf_1
xdriver2 A2 IN VDRIVER VSS sg13g2_buf_1
xone A1 0 0 0 0 0 0 0 Y1 PCLK VDD VSS single
xtwo A2 0 0 0 0 0 0 0 Y2 PCLK VDD VSS compound
cy1 Y1 0 20f
cy2 Y2 0 20f

.csparam supply={vdd}

.control
let half = supply/2
let high = 0.9*supply

* evaluate, foot, precharge and inverter of both forms
foreach wev 1.0u 1.4u 2.0u
 foreach wft 2.4u 4u
  foreach wpre 0.6u 1.0u
   foreach wpi 1.3u 2.25u 3u
    foreach wni 0.4u 0.6u 1.0u
     alterparam wev = $wev
     alterparam wft = $wft
     alterparam wpre = $wpre
     alterparam wpi = $wpi
     alterparam wni = $wni
     reset
     tran 1p 5n
     meas tran rise1 trig v(IN) val=$&half rise=1 targ v(Y1) val=$&half rise=1
     meas tran fall1 trig v(PCLK) val=$&half fall=1 targ v(Y1) val=$&half fall=1
     meas tran pre1 trig v(PCLK) val=$&half fall=1 targ v(xone.X) val=$&high rise=1
     meas tran rise2 trig v(IN) val=$&half rise=1 targ v(Y2) val=$&half rise=1
     meas tran fall2 trig v(PCLK) val=$&half fall=1 targ v(Y2) val=$&half fall=1
     meas tran pre2 trig v(PCLK) val=$&half fall=1 targ v(xtwo.X1) val=$&high rise=1
     echo "point single wev $wev wft $wft wpre $wpre wpi $wpi wni $wni rise $&rise1 fall $&fall1 precharge $&pre1"
     echo "point compound wev $wev wft $wft wpre $wpre wpi $wpi wni $wni rise $&rise2 fall $&fall2 precharge $&pre2"
    end
   end
  end
 end
end
.endc

.end
