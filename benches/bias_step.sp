Sylmix bias settling: vb_sink and vb_cg after a step of the range pin, LP to HL and back
.include circuits/sylmix.spice

.param vdd=1.2

xdut vdd 0 rf lo_p lo_n iref range_hl vdd if_p if_n sylmix

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* range pin: HL from 1 us to 5 us, 1 ns edges
vrange range_src 0 pulse(0 {vdd} 1u 1n 1n 3.999u 20u)
rrange range_src range_hl 1k

* RF and LO ports at rest behind 50 ohm
vrf rf_src 0 0
rrf rf_src rf 50
vlop lo_p_src 0 0
vlon lo_n_src 0 0
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* IF load
rif if_p if_n 2k
cif if_p if_n 0.5p

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(xdut.vb_sink) v(xdut.vb_cg)
tran 0.5n 10u 0 0.5n
linearize
let index = vector(length(time))

* edges and their windows
set edges = ( rise fall )
set starts = ( 1e-6 5e-6 )
set stops = ( 5e-6 10e-6 )

foreach node vb_sink vb_cg
  let x = v(xdut.{$node})
  let before = mean(x * (time ge 0.5e-6) * (time lt 1e-6)) / mean((time ge 0.5e-6) * (time lt 1e-6))
  foreach k 1 2
    let t_edge = $starts[$k]
    let t_stop = $stops[$k]
    let after = (time ge t_edge) * (time lt t_stop)
    let tail = (time ge (t_stop - 0.5e-6)) * (time lt t_stop)
    let final = mean(x * tail) / mean(tail)
    let change = final - before
    let deviation = (x - final) * after

    * overshoot: beyond the final value, in the direction of the step
    let direction = 1
    if change lt 0
      let direction = -1
    end
    let overshoot = vecmax(deviation * direction)
    if overshoot lt 0
      let overshoot = 0
    end
    let overshoot_mv = 1e3 * overshoot
    let change_mv = 1e3 * change
    let excursion_mv = 1e3 * vecmax(abs(deviation))

    * settling: last sample outside the band, taken from the edge
    let outside = (abs(deviation) gt 0.01 * abs(change)) * after
    let settle_ns = 1e9 * (time[vecmax(outside * index)] - t_edge)
    if settle_ns lt 0
      let settle_ns = 0
    end
    let outside = (abs(deviation) gt 1e-3) * after
    let settle_1mv_ns = 1e9 * (time[vecmax(outside * index)] - t_edge)
    if settle_1mv_ns lt 0
      let settle_1mv_ns = 0
    end

    * Crossings of the final value are counted with 1 mV of hysteresis, so
    * a node that creeps into the band without passing through it counts none.
    let side = (deviation gt 1e-3) - (deviation lt -1e-3)
    let first = vecmax(index * (time lt t_edge)) + 1
    let last = vecmax(index * (time lt t_stop))
    let j = first
    let held = 0
    let crossings = 0
    while j le last
      let now = side[j]
      if now ne 0
        if held ne 0
          if now ne held
            let crossings = crossings + 1
          end
        end
        let held = now
      end
      let j = j + 1
    end

    echo {$node}_{$edges[$k]}_final_v = $&final
    echo {$node}_{$edges[$k]}_step_mv = $&change_mv
    echo {$node}_{$edges[$k]}_overshoot_mv = $&overshoot_mv

    * vb_cg hardly moves between ranges, so a percentage of its step would divide
    * by solver noise. Percent and 1 % figures are printed for a step of 1 mV or more.
    if abs(change_mv) ge 1
      let overshoot_pct = 100 * overshoot_mv / abs(change_mv)
      echo {$node}_{$edges[$k]}_overshoot_pct = $&overshoot_pct
      echo {$node}_{$edges[$k]}_settle_ns = $&settle_ns
    end
    echo {$node}_{$edges[$k]}_excursion_mv = $&excursion_mv
    echo {$node}_{$edges[$k]}_settle_1mv_ns = $&settle_1mv_ns
    echo {$node}_{$edges[$k]}_crossings = $&crossings
    let before = final
  end
end
.endc
.end
