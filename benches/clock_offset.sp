Cutlo divider clock pair DC offset with one device at area 1.1
* ------------------------------------------------------------------------
* clock_offset.sp   DC offset of the divider's master clock pair
* ------------------------------------------------------------------------
.include header.spice

* ------------------------------------------------------------------------
* Clock pair
* ------------------------------------------------------------------------
* The eight instances as div2_cml netlists them (make clock_offset checks
* the lines against build/netlist/div2_cml.spice)
XQMCT1 m_track clkp m_tail vss npn13G2 Nx=1
XQMCT2 m_track clkp m_tail vss npn13G2 Nx=1
XQMCT3 m_track clkp m_tail vss npn13G2 Nx=1
XQMCT4 m_track clkp m_tail vss npn13G2 Nx=1
XQMCH1 m_hold clkn m_tail vss npn13G2 Nx=1
XQMCH2 m_hold clkn m_tail vss npn13G2 Nx=1
XQMCH3 m_hold clkn m_tail vss npn13G2 Nx=1
XQMCH4 m_hold clkn m_tail vss npn13G2 Nx=1

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------
* Base, collector and tail levels from the operating point of the dividers
* bench at tt (extracted divider): bases at 1.4438 V, the track and hold
* emitters above the pair at 1.5803 V, 98.24 uA in each of the eight.
vss      vss      0  0
vtrack   m_track  0  1.5803
vhold    m_hold   0  1.5803
itail    m_tail   0  786u
vbp      clkp     0  1.4438
vbn      clkn     0  1.4438

* ------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------
* clkp is swept against clkn. The offset is the shift of the difference at
* which both sides carry the same current, from every area at 1 to XQMCT1
* at 1.1, the kit's mismatch draw at one sigma. The hand estimate is
* Vt ln(4.1/4) at 27 C.
.control
set num_threads=1

dc vbp 1.4418 1.4458 1u
let balance = i(vtrack) - i(vhold)
meas dc nominal_v when balance=0

alter @q.xqmct1.qnpn13g2[area]=1.1
dc vbp 1.4418 1.4458 1u
let balance = i(vtrack) - i(vhold)
meas dc area_v when balance=0

let offset_mv = 1e3 * (dc1.nominal_v - area_v)
let estimate_mv = 1e3 * 1.380649e-23 * 300.15 / 1.602177e-19 * ln(4.1 / 4)
let offset_ratio = offset_mv / estimate_mv
print offset_mv estimate_mv offset_ratio

* A missing figure fails the condition, so only a figure within 20% passes
if offset_ratio > 0.8
    if offset_ratio < 1.2
        echo "clock_offset: offset within 20% of the hand estimate"
        quit 0
    end
end
echo "clock_offset: offset not within 20% of the hand estimate"
quit 1
.endc

.end
