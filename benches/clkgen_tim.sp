clkgen and comparator: phase gaps, comparator decision time, bit registers
* Own figures of the project (not locked rows):
*   gap_ns      shortest time from one phase's fall to the other's rise
*   early_ns    shortest lead of an early phase's fall over its phase's fall
*   t_dec_ns    comparator: LATCH rise to Q settled, at +-10 mV input
*   d_ok        1 if D0/D1 present a_k/b_k of one period, as BS gave them,
*               in six periods, else 0
*   d_pat       1 if those bits are also the input's known pattern
VDD VDD 0 {vdd}
* CLK from the bench: 512 kHz, 2 ns edges, through 50 ohm
VCK CKS 0 PULSE(0 {vdd} 100n 2n 2n 974.6n 1953.125n)
RCK CKS CLK 50
VRS RSTNS 0 PWL(0 0 300n 0 302n {vdd})
RRS RSTNS RSTN 50
VG1 G1 0 0
VG0 G0 0 {vdd}
* comparator input: +-10 mV, high for one period and low for the next, placed
* so that the bits of period k are a_k = k mod 2 (first half, decided at
* CLK's fall) and b_k = 1 - a_k (second half): D0 and D1 must then toggle
* every period, D0 = a_(k-2) and D1 = b_(k-2) during period k (one period of
* latency after b_k), so every flip-flop is exercised in both directions
VINP INP 0 PULSE(0.89 0.91 1565.5n 1n 1n 1952.125n 3906.25n)
VINN INN 0 0.9
XC INP INN LATCH RSTB Q QB VDD 0 comparator
XG CLK RSTN Q G1 G0 P1 P1B P2 P2B P1E P1EB P2E P2EB DAP DAPB DAN DANB DBP DBPB DBN DBNB LATCH RST RSTB BS D1 D0 S1 S8 S64 S1B S8B S64B VDD 0 clkgen
* phase loads: switch gates of integ1 + integ2 + CMFB, estimated 1 pF each
CL1 P1 0 1p
CL2 P2 0 1p
CL3 P1E 0 0.5p
CL4 P2E 0 0.5p
CL5 P1B 0 1p
CL6 P2B 0 1p
CL7 DAP 0 0.2p
CL8 DBP 0 0.2p
.control
save clk p1 p2 p1e p2e latch q d0 d1 bs vdd
* 0.2 ns largest step: a coarser step lets the latch resolve a small input
* numerically wrong (seen at 5 ns and, at ss_cold and ff_hot, at 1 ns)
tran 0.2n 21u 0 0.2n
* CLK rises at 100 ns + k * 1953.125 ns; take k = 4 (t = 7912.5 ns), after reset
meas tran tp2f WHEN v(p2)=0.9 FALL=1 TD=7.90u
meas tran tp2ef WHEN v(p2e)=0.9 FALL=1 TD=7.90u
meas tran tp1r WHEN v(p1)=0.9 RISE=1 TD=7.90u
meas tran tlr WHEN v(latch)=0.9 RISE=1 TD=7.90u
meas tran tlf WHEN v(latch)=0.9 FALL=1 TD=7.90u
meas tran tqx WHEN v(q)=0.9 CROSS=1 TD=7.90u
* and the falling edge that follows (t = 8889.06 ns)
meas tran tp1f WHEN v(p1)=0.9 FALL=1 TD=8.88u
meas tran tp1ef WHEN v(p1e)=0.9 FALL=1 TD=8.88u
meas tran tp2r WHEN v(p2)=0.9 RISE=1 TD=8.88u
let gap_a = (tp1r - tp2f)*1e9
let gap_b = (tp2r - tp1f)*1e9
let gap_ns = min(gap_a, gap_b)
let early_ns = min(tp2f - tp2ef, tp1f - tp1ef)*1e9
let latch_ns = (tlf - tlr)*1e9
let t_dec_ns = (tqx - tlr)*1e9
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "latch_ns = $&latch_ns"
echo "t_dec_ns = $&t_dec_ns"
* D[1:0] sampled in the middle of six periods after reset, each against
* BS: during period k, D0 must be a_(k-2) (BS in the second half of period
* k - 2) and D1 must be b_(k-2) (BS in the first half of period k - 1);
* d_pat also holds the comparator's bits to the input's pattern
meas tran vddv FIND v(vdd) AT=1u
let vh = vddv/2
let d_ok = 1
let d_pat = 1
foreach pk 5 6 7 8 9 10
  let tk = 101e-9 + $pk*1953.125e-9 + 976.5625e-9
  let ta = 101e-9 + ($pk - 2)*1953.125e-9 + 1464.84e-9
  let tb = 101e-9 + ($pk - 1)*1953.125e-9 + 488.28e-9
  meas tran d0v FIND v(d0) AT=$&tk
  meas tran d1v FIND v(d1) AT=$&tk
  meas tran bsa FIND v(bs) AT=$&ta
  meas tran bsb FIND v(bs) AT=$&tb
  if (d0v > vh) ne (bsa > vh)
    let d_ok = 0
  end
  if (d1v > vh) ne (bsb > vh)
    let d_ok = 0
  end
  let ak = ($pk - 2) - 2*floor(($pk - 2)/2)
  if (bsa > vh) ne (ak > 0.5)
    let d_pat = 0
  end
  if (bsb > vh) eq (ak > 0.5)
    let d_pat = 0
  end
end
echo "d_pat = $&d_pat"
echo "d_ok = $&d_ok"
wrdata clkgen_tim.txt v(clk) v(p1) v(p2) v(latch) v(q) v(d0) v(d1) v(bs)
.endc
.end
