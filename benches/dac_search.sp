DAC during the search: gate-line kick at each decision
* ----------------------------------------------------------------------------
* dac_search.sp : DAC sense error at each decision of the search
* ----------------------------------------------------------------------------
* The code lines play the search for the sensor, through kit buffers, with a
* trial every 3 us read 2.49 us after its code as the comparator does. Each
* code presented is then held for 30 us, and its settled sense voltage is the
* reference for the reading at its decision.

.include $ROOT/spice/bias_dac.sp
.param rsensor = 20k

* code found for this sensor at the typical corner, and the code of each trial
.param code = {max(0, min(31, floor((0.25 / rsensor - 4u) / 0.75u + 1e-6)))}
.param trial0 = {16}
.param trial1 = {floor(code / 16) * 16 + 8}
.param trial2 = {floor(code / 8) * 8 + 4}
.param trial3 = {floor(code / 4) * 4 + 2}
.param trial4 = {floor(code / 2) * 2 + 1}

* ----------------------------------------------------------------------------
* Supply, reference and sensor
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
iref    iref    0       dc 1u
rref    iref    0       10g
vdone   done_s  0       0
rdone   done_s  done    1k
rhold   done_s  hold    1k
xdac    vdd 0 iref done hold code4 code3 code2 code1 code0 out bias_dac
vout    out     sense   0
rsen    sense   0       {rsensor}
csen    sense   0       3.2p

* ----------------------------------------------------------------------------
* Code lines: five trials from 20 us, then each trial code again for 30 us
* ----------------------------------------------------------------------------
vc4     c4      0       pwl(0 0 20u 0 20.001u {vdd * (floor(trial0 / 16) - 2 * floor(trial0 / 32))} 23u {vdd * (floor(trial0 / 16) - 2 * floor(trial0 / 32))} 23.001u {vdd * (floor(trial1 / 16) - 2 * floor(trial1 / 32))} 26u {vdd * (floor(trial1 / 16) - 2 * floor(trial1 / 32))} 26.001u {vdd * (floor(trial2 / 16) - 2 * floor(trial2 / 32))} 29u {vdd * (floor(trial2 / 16) - 2 * floor(trial2 / 32))} 29.001u {vdd * (floor(trial3 / 16) - 2 * floor(trial3 / 32))} 32u {vdd * (floor(trial3 / 16) - 2 * floor(trial3 / 32))} 32.001u {vdd * (floor(trial4 / 16) - 2 * floor(trial4 / 32))} 50u {vdd * (floor(trial4 / 16) - 2 * floor(trial4 / 32))} 50.001u {vdd * (floor(trial0 / 16) - 2 * floor(trial0 / 32))} 80u {vdd * (floor(trial0 / 16) - 2 * floor(trial0 / 32))} 80.001u {vdd * (floor(trial1 / 16) - 2 * floor(trial1 / 32))} 110u {vdd * (floor(trial1 / 16) - 2 * floor(trial1 / 32))} 110.001u {vdd * (floor(trial2 / 16) - 2 * floor(trial2 / 32))} 140u {vdd * (floor(trial2 / 16) - 2 * floor(trial2 / 32))} 140.001u {vdd * (floor(trial3 / 16) - 2 * floor(trial3 / 32))} 170u {vdd * (floor(trial3 / 16) - 2 * floor(trial3 / 32))} 170.001u {vdd * (floor(trial4 / 16) - 2 * floor(trial4 / 32))})
xbuf4   c4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
vc3     c3      0       pwl(0 0 20u 0 20.001u {vdd * (floor(trial0 / 8) - 2 * floor(trial0 / 16))} 23u {vdd * (floor(trial0 / 8) - 2 * floor(trial0 / 16))} 23.001u {vdd * (floor(trial1 / 8) - 2 * floor(trial1 / 16))} 26u {vdd * (floor(trial1 / 8) - 2 * floor(trial1 / 16))} 26.001u {vdd * (floor(trial2 / 8) - 2 * floor(trial2 / 16))} 29u {vdd * (floor(trial2 / 8) - 2 * floor(trial2 / 16))} 29.001u {vdd * (floor(trial3 / 8) - 2 * floor(trial3 / 16))} 32u {vdd * (floor(trial3 / 8) - 2 * floor(trial3 / 16))} 32.001u {vdd * (floor(trial4 / 8) - 2 * floor(trial4 / 16))} 50u {vdd * (floor(trial4 / 8) - 2 * floor(trial4 / 16))} 50.001u {vdd * (floor(trial0 / 8) - 2 * floor(trial0 / 16))} 80u {vdd * (floor(trial0 / 8) - 2 * floor(trial0 / 16))} 80.001u {vdd * (floor(trial1 / 8) - 2 * floor(trial1 / 16))} 110u {vdd * (floor(trial1 / 8) - 2 * floor(trial1 / 16))} 110.001u {vdd * (floor(trial2 / 8) - 2 * floor(trial2 / 16))} 140u {vdd * (floor(trial2 / 8) - 2 * floor(trial2 / 16))} 140.001u {vdd * (floor(trial3 / 8) - 2 * floor(trial3 / 16))} 170u {vdd * (floor(trial3 / 8) - 2 * floor(trial3 / 16))} 170.001u {vdd * (floor(trial4 / 8) - 2 * floor(trial4 / 16))})
xbuf3   c3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
vc2     c2      0       pwl(0 0 20u 0 20.001u {vdd * (floor(trial0 / 4) - 2 * floor(trial0 / 8))} 23u {vdd * (floor(trial0 / 4) - 2 * floor(trial0 / 8))} 23.001u {vdd * (floor(trial1 / 4) - 2 * floor(trial1 / 8))} 26u {vdd * (floor(trial1 / 4) - 2 * floor(trial1 / 8))} 26.001u {vdd * (floor(trial2 / 4) - 2 * floor(trial2 / 8))} 29u {vdd * (floor(trial2 / 4) - 2 * floor(trial2 / 8))} 29.001u {vdd * (floor(trial3 / 4) - 2 * floor(trial3 / 8))} 32u {vdd * (floor(trial3 / 4) - 2 * floor(trial3 / 8))} 32.001u {vdd * (floor(trial4 / 4) - 2 * floor(trial4 / 8))} 50u {vdd * (floor(trial4 / 4) - 2 * floor(trial4 / 8))} 50.001u {vdd * (floor(trial0 / 4) - 2 * floor(trial0 / 8))} 80u {vdd * (floor(trial0 / 4) - 2 * floor(trial0 / 8))} 80.001u {vdd * (floor(trial1 / 4) - 2 * floor(trial1 / 8))} 110u {vdd * (floor(trial1 / 4) - 2 * floor(trial1 / 8))} 110.001u {vdd * (floor(trial2 / 4) - 2 * floor(trial2 / 8))} 140u {vdd * (floor(trial2 / 4) - 2 * floor(trial2 / 8))} 140.001u {vdd * (floor(trial3 / 4) - 2 * floor(trial3 / 8))} 170u {vdd * (floor(trial3 / 4) - 2 * floor(trial3 / 8))} 170.001u {vdd * (floor(trial4 / 4) - 2 * floor(trial4 / 8))})
xbuf2   c2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
vc1     c1      0       pwl(0 0 20u 0 20.001u {vdd * (floor(trial0 / 2) - 2 * floor(trial0 / 4))} 23u {vdd * (floor(trial0 / 2) - 2 * floor(trial0 / 4))} 23.001u {vdd * (floor(trial1 / 2) - 2 * floor(trial1 / 4))} 26u {vdd * (floor(trial1 / 2) - 2 * floor(trial1 / 4))} 26.001u {vdd * (floor(trial2 / 2) - 2 * floor(trial2 / 4))} 29u {vdd * (floor(trial2 / 2) - 2 * floor(trial2 / 4))} 29.001u {vdd * (floor(trial3 / 2) - 2 * floor(trial3 / 4))} 32u {vdd * (floor(trial3 / 2) - 2 * floor(trial3 / 4))} 32.001u {vdd * (floor(trial4 / 2) - 2 * floor(trial4 / 4))} 50u {vdd * (floor(trial4 / 2) - 2 * floor(trial4 / 4))} 50.001u {vdd * (floor(trial0 / 2) - 2 * floor(trial0 / 4))} 80u {vdd * (floor(trial0 / 2) - 2 * floor(trial0 / 4))} 80.001u {vdd * (floor(trial1 / 2) - 2 * floor(trial1 / 4))} 110u {vdd * (floor(trial1 / 2) - 2 * floor(trial1 / 4))} 110.001u {vdd * (floor(trial2 / 2) - 2 * floor(trial2 / 4))} 140u {vdd * (floor(trial2 / 2) - 2 * floor(trial2 / 4))} 140.001u {vdd * (floor(trial3 / 2) - 2 * floor(trial3 / 4))} 170u {vdd * (floor(trial3 / 2) - 2 * floor(trial3 / 4))} 170.001u {vdd * (floor(trial4 / 2) - 2 * floor(trial4 / 4))})
xbuf1   c1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
vc0     c0      0       pwl(0 0 20u 0 20.001u {vdd * (floor(trial0 / 1) - 2 * floor(trial0 / 2))} 23u {vdd * (floor(trial0 / 1) - 2 * floor(trial0 / 2))} 23.001u {vdd * (floor(trial1 / 1) - 2 * floor(trial1 / 2))} 26u {vdd * (floor(trial1 / 1) - 2 * floor(trial1 / 2))} 26.001u {vdd * (floor(trial2 / 1) - 2 * floor(trial2 / 2))} 29u {vdd * (floor(trial2 / 1) - 2 * floor(trial2 / 2))} 29.001u {vdd * (floor(trial3 / 1) - 2 * floor(trial3 / 2))} 32u {vdd * (floor(trial3 / 1) - 2 * floor(trial3 / 2))} 32.001u {vdd * (floor(trial4 / 1) - 2 * floor(trial4 / 2))} 50u {vdd * (floor(trial4 / 1) - 2 * floor(trial4 / 2))} 50.001u {vdd * (floor(trial0 / 1) - 2 * floor(trial0 / 2))} 80u {vdd * (floor(trial0 / 1) - 2 * floor(trial0 / 2))} 80.001u {vdd * (floor(trial1 / 1) - 2 * floor(trial1 / 2))} 110u {vdd * (floor(trial1 / 1) - 2 * floor(trial1 / 2))} 110.001u {vdd * (floor(trial2 / 1) - 2 * floor(trial2 / 2))} 140u {vdd * (floor(trial2 / 1) - 2 * floor(trial2 / 2))} 140.001u {vdd * (floor(trial3 / 1) - 2 * floor(trial3 / 2))} 170u {vdd * (floor(trial3 / 1) - 2 * floor(trial3 / 2))} 170.001u {vdd * (floor(trial4 / 1) - 2 * floor(trial4 / 2))})
xbuf0   c0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(sense)
tran 5n 200u 0 20n

* error at each decision against the settled level of the same code
let worst = 0
let decision = 0
while decision < 5
  let t_read = 22.49e-6 + 3e-6 * decision
  let t_settled = 79.99e-6 + 30e-6 * decision
  let read = -1
  let settled = -1
  meas tran read find v(sense) at = t_read
  meas tran settled find v(sense) at = t_settled
  if read < 0 | settled < 0
    echo "dac_search: a reading is missing"
    quit 1
  end
  let error = (read - settled) * 1000
  if abs(error) > abs(worst)
    let worst = error
  end
  let decision = decision + 1
end
echo "error_mv = $&worst"
.endc

.end
