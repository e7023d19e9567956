* Pseudo-NMOS NOR static supply current in every input state

xdut A0 A1 A2 A3 A4 A5 A6 A7 Y LOW LOW LOW LOW LOW EN_N VDD VSS opwor_pseudo_nor8_1

* supplies and idle bus ports
vvdd VDD 0 {vdd}
vvss VSS 0 0
vlow LOW 0 0

* enable high, inputs low to start
ven EN_N 0 {vdd}
va0 A0 0 0
va1 A1 0 0
va2 A2 0 0
va3 A3 0 0
va4 A4 0 0
va5 A5 0 0
va6 A6 0 0
va7 A7 0 0

* pass the supply to the control block
.csparam supply={vdd}

.control
* step every input state with EN_N high
foreach a7 0 1
 alter va7 dc = $a7*supply
 foreach a6 0 1
  alter va6 dc = $a6*supply
  foreach a5 0 1
   alter va5 dc = $a5*supply
   foreach a4 0 1
    alter va4 dc = $a4*supply
    foreach a3 0 1
     alter va3 dc = $a3*supply
     foreach a2 0 1
      alter va2 dc = $a2*supply
      foreach a1 0 1
       alter va1 dc = $a1*supply
       foreach a0 0 1
        alter va0 dc = $a0*supply
        op
        let off_$a7$a6$a5$a4$a3$a2$a1$a0 = -i(vvdd)
        print off_$a7$a6$a5$a4$a3$a2$a1$a0
       end
      end
     end
    end
   end
  end
 end
end

* clear the inputs, then one input high at a time with EN_N low
alter ven dc = 0
foreach input 0 1 2 3 4 5 6 7
  alter va$input dc = 0
end
foreach input 0 1 2 3 4 5 6 7
  alter va$input dc = supply
  op
  let on_a$input = -i(vvdd)
  print on_a$input
  alter va$input dc = 0
end
.endc

.end
