tailstart: self-biased load-stage tail from every corner of its initial state
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=1u en_off=1 clk_at=2u
.param side=1 vref_v={0.2475*vdd - side*0.05}
.param a_frac=0 b_frac=0 c_frac=0 d_frac=0

vdd vdd 0 {vdd}

* comparator nodes start at a rail each, input held 50 mV clear on either side
.ic v(xdut.xcmp.a)={a_frac*vdd} v(xdut.xcmp.b)={b_frac*vdd} v(xdut.xcmp.c)={c_frac*vdd} v(xdut.xcmp.d)={d_frac*vdd}

.control
set num_threads=1
set runs = 0
set ratio_worst = 1
foreach side 1 -1
  set itail_min = 1
  set itail_max = 0
  foreach a 0 1
    foreach b 0 1
      foreach c 0 1
        foreach d 0 1
          alterparam side=$side
          alterparam a_frac=$a
          alterparam b_frac=$b
          alterparam c_frac=$c
          alterparam d_frac=$d
          reset
          save @m.xdut.xcmp.xmtail2.msky130_fd_pr__pfet_01v8_lvt[id]
          tran 20n 30u
          let itail = abs(@m.xdut.xcmp.xmtail2.msky130_fd_pr__pfet_01v8_lvt[id])
          meas tran settled avg itail from=25u to=30u
          echo "run side $side a $a b $b c $c d $d: $&settled A"
          let runs = $runs + 1
          set runs = "$&runs"
          if settled < $itail_min
            set itail_min = "$&settled"
          end
          if settled > $itail_max
            set itail_max = "$&settled"
          end
        end
      end
    end
  end
  let side_ratio = 0
  if $itail_max > 0
    let side_ratio = $itail_min/$itail_max
  end
  let side_min_na = $itail_min*1e9
  let side_max_na = $itail_max*1e9
  echo "side $side: $&side_min_na to $&side_max_na nA, ratio $&side_ratio"
  if side_ratio < $ratio_worst
    set ratio_worst = "$&side_ratio"
  end
end

* least settled tail current over the most, worse input side
let itail_ratio = $ratio_worst
echo "runs = $runs"
echo "itail_ratio = $&itail_ratio"
.endc
.end
