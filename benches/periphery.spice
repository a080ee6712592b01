puca periphery: control, decoder, wordline and write drivers on two rows of bitcells
.include benches/include/timing.spice
.include benches/include/periphery_circuit.spice
.include build/oxide/periphery.spice

.control
save clk sleep rd wr wen pre_b clamp stren vneg vneg_supply vdd vdda i(vdd)
save rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
save wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
save wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
save wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
save xcell7_0.q xcell7_1.q xcell7_2.q xcell7_3.q xcell7_4.q xcell7_5.q xcell7_6.q xcell7_7.q
save xcell7_8.q xcell7_9.q xcell7_10.q xcell7_11.q xcell7_12.q xcell7_13.q xcell7_14.q xcell7_15.q
save xcell8_0.q xcell8_1.q xcell8_2.q xcell8_3.q xcell8_4.q xcell8_5.q xcell8_6.q xcell8_7.q
save xcell8_8.q xcell8_9.q xcell8_10.q xcell8_11.q xcell8_12.q xcell8_13.q xcell8_14.q xcell8_15.q
save xcell7_0.qb xcell7_1.qb xcell7_2.qb xcell7_3.qb xcell7_4.qb xcell7_5.qb xcell7_6.qb xcell7_7.qb
save xcell7_8.qb xcell7_9.qb xcell7_10.qb xcell7_11.qb xcell7_12.qb xcell7_13.qb xcell7_14.qb xcell7_15.qb
save xcell8_0.qb xcell8_1.qb xcell8_2.qb xcell8_3.qb xcell8_4.qb xcell8_5.qb xcell8_6.qb xcell8_7.qb
save xcell8_8.qb xcell8_9.qb xcell8_10.qb xcell8_11.qb xcell8_12.qb xcell8_13.qb xcell8_14.qb xcell8_15.qb
save rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
save rsb0 rsb1 rsb2 rsb3 rsb4 rsb5 rsb6 rsb7 rsb8 rsb9 rsb10 rsb11 rsb12 rsb13 rsb14 rsb15
save wsb0 wsb1 wsb2 wsb3 wsb4 wsb5 wsb6 wsb7 wsb8 wsb9 wsb10 wsb11 wsb12 wsb13 wsb14 wsb15
tran 10p 325n 0 2n

let supply = v(vdd)[0]
let rail = v(vneg_supply)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let off = rail + 0.1
let period = 50n
let first = 25n
let finish = 324n

* delays
meas tran wwl_delay trig v(clk) val=$&half rise=1 targ v(wwl7) val=$&half rise=1 > /dev/null
meas tran rwl_delay trig v(clk) val=$&half rise=3 targ v(rwl7) val=$&half rise=1 > /dev/null
meas tran wl_close trig v(wr) val=$&half fall=1 targ v(wwl7) val=$&half fall=1 > /dev/null
meas tran wen_delay trig v(wr) val=$&half fall=1 targ v(wen) val=$&half fall=1 > /dev/null
meas tran sleep_close trig v(sleep) val=$&half rise=1 targ v(wwl7) val=$&half fall=2 > /dev/null
let wwl_delay_ns = wwl_delay*1e9
let rwl_delay_ns = rwl_delay*1e9
let wl_close_ns = wl_close*1e9
let wen_delay_ns = wen_delay*1e9
let sleep_close_ns = sleep_close*1e9
echo "wwl_delay_ns = $&wwl_delay_ns"
echo "rwl_delay_ns = $&rwl_delay_ns"
echo "wl_close_ns = $&wl_close_ns"
echo "wen_delay_ns = $&wen_delay_ns"
echo "sleep_close_ns = $&sleep_close_ns"

* precharge against the read wordline of the first read
meas tran pre_off when v(pre_b)=$&half rise=1 td=120n > /dev/null
meas tran read_open when v(rwl7)=$&half rise=1 > /dev/null
meas tran read_close when v(rwl7)=$&half fall=1 > /dev/null
meas tran pre_on when v(pre_b)=$&half fall=1 td=140n > /dev/null
let precharge_lead_ns = (read_open - pre_off)*1e9
let precharge_overlap_ns = (read_close - pre_on)*1e9
echo "precharge_lead_ns = $&precharge_lead_ns"
echo "precharge_overlap_ns = $&precharge_overlap_ns"

* bitline release after the wordline: write 0 to row 7, write 1 to row 8, then the write cut by sleep;
* a bitline falling from 10 ns before the wordline closes counts
meas tran close1 when v(wwl7)=$&half fall=1 > /dev/null
meas tran close2 when v(wwl8)=$&half fall=1 > /dev/null
meas tran close4 when v(wwl7)=$&half fall=2 > /dev/null
let from1 = close1 - 10n
let from2 = close2 - 10n
let from4 = close4 - 10n
let release = 1
let release_sleep = 1
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran drop1 when v(wblb$col)=$&half fall=1 td=$&from1 > /dev/null
  meas tran drop2 when v(wbl$col)=$&half fall=1 td=$&from2 > /dev/null
  meas tran drop4 when v(wbl$col)=$&half fall=1 td=$&from4 > /dev/null
  let gap = drop1 - close1
  if gap < release
    let release = gap
  end
  let gap = drop2 - close2
  if gap < release
    let release = gap
  end
  let gap = drop4 - close4
  if gap < release_sleep
    let release_sleep = gap
  end
end
meas tran start1 when v(wblb0)=$&high fall=1 td=$&from1 > /dev/null
meas tran start2 when v(wbl0)=$&high fall=1 td=$&from2 > /dev/null
meas tran start4 when v(wbl0)=$&high fall=1 td=$&from4 > /dev/null
meas tran level1 find v(wwl7) at=$&start1 > /dev/null
meas tran level2 find v(wwl8) at=$&start2 > /dev/null
meas tran level4 find v(wwl7) at=$&start4 > /dev/null
let wl_at_release = level1
if level2 > wl_at_release
  let wl_at_release = level2
end
if level4 > wl_at_release
  let wl_at_release = level4
end
let wl_at_release_mv = wl_at_release*1000
let release_after_wl_ns = release*1e9
let release_after_sleep_wl_ns = release_sleep*1e9
echo "release_after_wl_ns = $&release_after_wl_ns"
echo "release_after_sleep_wl_ns = $&release_after_sleep_wl_ns"
echo "wl_at_release_mv = $&wl_at_release_mv"

* peak of every wordline in the cycles where its row is not selected; the cycle asleep accesses nothing
compose selected_write values 7 8 0 7 0 0
compose selected_read values 0 0 7 0 0 7
compose accessed values 1 1 1 1 0 1
let peak = -1
let cycle = 0
while cycle < 6
  let start = first + cycle*period
  if cycle = 0
    let start = 1n
  end
  let stop = first + (cycle + 1)*period
  if stop > finish
    let stop = finish
  end
  let write_row = selected_write[cycle]
  let read_row = selected_read[cycle]
  let open = accessed[cycle]
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let index = $row
    meas tran level max v(wwl$row) from=$&start to=$&stop > /dev/null
    if (index <> write_row) | (open = 0) | (selected_read[cycle] > 0)
      if level > peak
        let peak = level
      end
    end
    meas tran level max v(rwl$row) from=$&start to=$&stop > /dev/null
    if (index <> read_row) | (open = 0) | (selected_write[cycle] > 0)
      if level > peak
        let peak = level
      end
    end
  end
  let cycle = cycle + 1
end
let peak_unselected_mv = peak*1000
echo "peak_unselected_mv = $&peak_unselected_mv"

* sleep from 10 ns after SLEEP rises to wake-up
let sleep_peak = -1
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level max v(wwl$row) from=205n to=244n > /dev/null
  if level > sleep_peak
    let sleep_peak = level
  end
  meas tran level max v(rwl$row) from=205n to=244n > /dev/null
  if level > sleep_peak
    let sleep_peak = level
  end
end
let sleep_wl_peak_mv = sleep_peak*1000
echo "sleep_wl_peak_mv = $&sleep_wl_peak_mv"
meas tran vneg_max max v(vneg) > /dev/null
let vneg_lift_mv = (vneg_max - rail)*1000
echo "vneg_lift_mv = $&vneg_lift_mv"

* state checks: wordline codes are 1..16 for WWL0..15, 17..32 for RWL0..15, 0 for none, 99 for not checked;
* bitline code 1 for data 1, 0 for data 0, 2 for both at VSS; precharge code 2 for not checked;
* mode 0 awake, 1 asleep
* the samples 1.2 ns after the end of each write fall between wordline close and bitline release,
* and check the bitlines alone; the one 3 ns after wake-up finds the clock still high and nothing open
compose times values 45n 51.2n 65n 95n 101.2n 115n 145n 165n 190n 196.2n 215n 240n 248n 265n 295n 315n
compose wl_code values 8 99 0 9 99 0 24 0 8 99 0 0 0 0 24 0
compose bl_code values 0 0 2 1 1 2 2 2 1 1 2 2 2 2 2 2
compose pre_code values 1 2 0 1 2 0 1 0 1 1 1 1 1 0 1 0
compose mode values 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0
let errors = 0
let margin = 10
let sample = 0
while sample < length(times)
  let t = times[sample]
  let code = wl_code[sample]
  let data = bl_code[sample]
  if code < 99
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let index = $row
      meas tran level find v(wwl$row) at=$&t > /dev/null
      let m = off - level
      if code = index + 1
        let m = level - high
      end
      if m < 0
        let errors = errors + 1
        echo "wrong level on wwl$row at $&t s: $&level V"
      end
      if m < margin
        let margin = m
      end
      meas tran level find v(rwl$row) at=$&t > /dev/null
      let m = off - level
      if code = index + 17
        let m = level - high
      end
      if m < 0
        let errors = errors + 1
        echo "wrong level on rwl$row at $&t s: $&level V"
      end
      if m < margin
        let margin = m
      end
    end
  end
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(wbl$col) at=$&t > /dev/null
    let m = low - level
    if data = 1
      let m = level - high
    end
    if m < 0
      let errors = errors + 1
      echo "wrong level on wbl$col at $&t s: $&level V"
    end
    if m < margin
      let margin = m
    end
    meas tran level find v(wblb$col) at=$&t > /dev/null
    let m = low - level
    if data = 0
      let m = level - high
    end
    if m < 0
      let errors = errors + 1
      echo "wrong level on wblb$col at $&t s: $&level V"
    end
    if m < margin
      let margin = m
    end
  end
  if pre_code[sample] < 2
    meas tran level find v(pre_b) at=$&t > /dev/null
    let m = low - level
    if pre_code[sample] = 1
      let m = level - high
    end
    if m < 0
      let errors = errors + 1
      echo "wrong level on pre_b at $&t s: $&level V"
    end
    if m < margin
      let margin = m
    end
  end
  meas tran level find v(clamp) at=$&t > /dev/null
  let m = low - level
  if mode[sample] = 1
    let m = level - high
  end
  if m < 0
    let errors = errors + 1
    echo "wrong level on clamp at $&t s: $&level V"
  end
  if m < margin
    let margin = m
  end
  meas tran level find v(stren) at=$&t > /dev/null
  let m = level - high
  if mode[sample] = 1
    let m = low - level
  end
  if m < 0
    let errors = errors + 1
    echo "wrong level on stren at $&t s: $&level V"
  end
  if m < margin
    let margin = m
  end
  let sample = sample + 1
end

* stored data: row 7 holds 0000 across the write of row 8 with inputs changed 1 ns after CLK,
* then FFFF from the write cut by sleep; row 8 holds FFFF
compose cell_times values 70n 120n 170n 240n 320n
compose row7_bit values 0 0 0 1 1
compose row8_bit values 0 1 1 1 1
let cell_errors = 0
let cell_split = 10
let sample = 0
while sample < length(cell_times)
  let t = cell_times[sample]
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find xcell7_{$col}.q at=$&t > /dev/null
    meas tran level_b find xcell7_{$col}.qb at=$&t > /dev/null
    let m = level_b - level
    if row7_bit[sample] = 1
      let m = level - level_b
    end
    if m < 0
      let cell_errors = cell_errors + 1
      echo "wrong data in row 7 column $col at $&t s: $&level V"
    end
    if m < cell_split
      let cell_split = m
    end
    meas tran level find xcell8_{$col}.q at=$&t > /dev/null
    meas tran level_b find xcell8_{$col}.qb at=$&t > /dev/null
    let m = level_b - level
    if row8_bit[sample] = 1
      let m = level - level_b
    end
    if m < 0
      let cell_errors = cell_errors + 1
      echo "wrong data in row 8 column $col at $&t s: $&level V"
    end
    if m < cell_split
      let cell_split = m
    end
  end
  let sample = sample + 1
end
let check_margin_mv = margin*1000
let cell_split_mv = cell_split*1000
echo "errors = $&errors"
echo "check_margin_mv = $&check_margin_mv"
echo "cell_errors = $&cell_errors"
echo "cell_split_mv = $&cell_split_mv"

* periphery supply over two writes and a read
meas tran supply_avg avg i(vdd) from=25n to=175n > /dev/null
let periphery_current_ua = -supply_avg*1e6
echo "periphery_current_ua = $&periphery_current_ua"
.endc
.include build/oxide/periphery.control
.end
