* setup time of the dfxtp_1 stand-in for dff_1, by the characteriser's bracket rule and by the plan's window
.include kit.spice
.options noinit

* data slews of the constraint grid (20 to 80 percent), clock slew 0.01 ns
.param slew1=0.01n
.param slew2=0.5n
.param slew3=1.5n
.csparam slew1={slew1}
.csparam slew2={slew2}
.csparam slew3={slew3}
.csparam vddv={vdd}
* the edge under test; the one at 1 ns loads the old value
.csparam tclk=20n
.csparam tstop=23n

VDD VPWR 0 {vdd}
VGND VGND 0 0
VCLK CLK 0 pwl(0 0 0.992n 0 1.008n {vdd} 3n {vdd} 3.017n 0 19.992n 0 20.008n {vdd})
VD D 0 pwl(0 0 1 0)
XDUT CLK D VGND VGND VPWR VPWR Q sky130_fd_sc_hd__dfxtp_1
CQ Q VGND 0.5f

.control
set num_threads=1
* bound each transient by its accepted steps
stop after 20000
setplot const
let slews = vector(3)
let slews[0] = slew1
let slews[1] = slew2
let slews[2] = slew3
let trials = 0
let longest = 0

foreach rising 1 0
  if $rising
    set edgename = rise
  else
    set edgename = fall
  end
  foreach kk 1 2 3
    let k = $kk - 1
    let slew = slews[k]
    let full = slew/0.6
    * phase 0 reference delay, 1 low end, 2 high end, 3 widening, 4 bisection, 5 plan's window, 6 done
    let phase = 0
    let widenings = 0
    let halvings = 0
    if k eq 0
      let lo = -1n
      let hi = 3n
    else
      let lo = prev - 100p
      let hi = prev + 100p
    end
    let width = hi - lo
    let plo = 0
    let phi = 1
    while phase lt 6
      if phase eq 0
        let ts = full/2 + 1n
      end
      if phase eq 1
        let ts = lo
      end
      if phase eq 2
        let ts = hi
      end
      if phase eq 3
        if plo
          let hi = lo
          let phi = 1
          let lo = lo - width
          let ts = lo
        else
          let lo = hi
          let plo = 0
          let hi = hi + width
          let ts = hi
        end
        let width = 2*width
        let widenings = widenings + 1
      end
      if phase ge 4
        let ts = (lo + hi)/2
      end

      * one trial: D crosses 50 percent ts before the clock edge
      let t0 = tclk - ts - full/2
      let t1 = tclk - ts + full/2
      if $rising
        alter @VD[pwl] = [ 0 0 $&t0 0 $&t1 $&vddv ]
      else
        alter @VD[pwl] = [ 0 $&vddv $&t0 $&vddv $&t1 0 ]
      end
      tran 5p $&tstop 0 20p
      let trials = trials + 1
      let points = length(time)
      set points = $&points
      let tend = time[length(time)-1]
      if tend lt 0.9999*tstop
        echo run_incomplete = 1
        quit 3
      end
      if phase eq 0
        if $rising
          meas tran trial_delay trig v(CLK) val=$&vddv/2 rise=2 targ v(Q) val=$&vddv/2 rise=1
        else
          meas tran trial_delay trig v(CLK) val=$&vddv/2 rise=2 targ v(Q) val=$&vddv/2 fall=1
        end
        set delay = $&trial_delay
      else
        let tcheck = tclk + 1.1*reference
        meas tran trial_qcheck find v(Q) at=$&tcheck
        meas tran trial_qend find v(Q) at=$&tstop
        if $rising
          let ok = (trial_qcheck gt vddv/2) * (trial_qend gt 0.9*vddv)
        else
          let ok = (trial_qcheck lt vddv/2) * (trial_qend lt 0.1*vddv)
        end
        set ok = $&ok
      end
      destroy all
      setplot const
      let longest = max(longest, $points)

      if phase eq 0
        let reference = $delay
        let phase = 1
      else
        let pass = $ok
        if phase le 3
          if phase eq 1
            let plo = pass
            let phase = 2
          else
            if phase eq 2
              let phi = pass
            else
              if ts eq lo
                let plo = pass
              else
                let phi = pass
              end
            end
            let bracketed = (plo eq 0) * phi
            if bracketed
              let phase = 4
            else
              if widenings ge 4
                echo no_bracket_$edgename$kk = 1
                quit 4
              end
              let phase = 3
            end
          end
        else
          if pass
            let hi = ts
          else
            let lo = ts
          end
          let halvings = halvings + 1
          if phase eq 4
            if hi - lo le 1p
              let setup = hi
              echo delay_$edgename$kk = $&reference
              echo setup_$edgename$kk = $&setup
              echo widenings_$edgename$kk = $&widenings
              echo halvings_$edgename$kk = $&halvings
              if k eq 0
                let plan_prev = setup
                let phase = 6
              else
                let move = setup - prev
                echo move_$edgename$kk = $&move
                * the plan's search, eight halvings of its own previous result +-100 ps with the ends never simulated
                let lo = plan_prev - 100p
                let hi = plan_prev + 100p
                let halvings = 0
                let phase = 5
              end
              let prev = setup
            end
          else
            if halvings ge 8
              echo plan_setup_$edgename$kk = $&hi
              let plan_error = hi - prev
              echo plan_error_$edgename$kk = $&plan_error
              let plan_prev = hi
              let phase = 6
            end
          end
        end
      end
    end
  end
end
echo trials = $&trials
echo longest_run = $&longest
.endc
.end
