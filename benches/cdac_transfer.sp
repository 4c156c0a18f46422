cdac transfer at three sampled inputs and two codes each, the codes on either side of each input,
* so the residue stays within 1 LSB as in a conversion: 512 and 511 (every bit flips), 134 and 135, 566 and 567

* supplies and reference, REFP and REFN through 5 ohm and 1 nH
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
VLSB lsb 0 {vref/512}
VREFP refp_src 0 {vref}
RREFP refp_src refp_l 5
LREFP refp_l refp 1n
VREFN refn_src 0 0
RREFN refn_src refn_l 5
LREFN refn_l refn 1n

* inputs through 1 kohm, each level at the middle of a code
.param vin1 = -0.0009766
.param vin2 = -0.7373
.param vin3 = 0.10645
VINP vinp_src 0 PWL(0 {vref/2+vin1/2} 285n {vref/2+vin1/2} 286n {vref/2+vin2/2} 685n {vref/2+vin2/2} 686n {vref/2+vin3/2})
RINP vinp_src vinp 1k
VINN vinn_src 0 PWL(0 {vref/2-vin1/2} 285n {vref/2-vin1/2} 286n {vref/2-vin2/2} 685n {vref/2-vin2/2} 686n {vref/2-vin3/2})
RINN vinn_src vinn 1k

* VCM from a source with the divider's Thevenin resistance
VVCM vcm_src 0 0.5
RVCM vcm_src vcm 20k

* bootstrapped gate levels, VIN + VDD, 50 ohm and 1 ns edges
VGP vgp_src 0 PWL(0 {vref/2+vin1/2+vdd} 110n {vref/2+vin1/2+vdd} 111n 0 295n 0 296n {vref/2+vin2/2+vdd} 510n {vref/2+vin2/2+vdd} 511n 0 695n 0 696n {vref/2+vin3/2+vdd} 910n {vref/2+vin3/2+vdd} 911n 0)
RGP vgp_src vgp 50
VGN vgn_src 0 PWL(0 {vref/2-vin1/2+vdd} 110n {vref/2-vin1/2+vdd} 111n 0 295n 0 296n {vref/2-vin2/2+vdd} 510n {vref/2-vin2/2+vdd} 511n 0 695n 0 696n {vref/2-vin3/2+vdd} 910n {vref/2-vin3/2+vdd} 911n 0)
RGN vgn_src vgn 50
VGT vgt_src 0 PWL(0 {0.5+vdd} 100n {0.5+vdd} 101n 0 290n 0 291n {0.5+vdd} 500n {0.5+vdd} 501n 0 690n 0 691n {0.5+vdd} 900n {0.5+vdd} 901n 0)
RGT vgt_src vgt 50

* RUN from a stdcell, code bits from 50 ohm sources with 1 ns edges
VRUNIN run_in 0 PWL(0 0 119n 0 120n {vdd} 280n {vdd} 281n 0 519n 0 520n {vdd} 680n {vdd} 681n 0 919n 0 920n {vdd})
XBRUN run run_in vdd 0 sg13g2_buf_4
VDP9 dp9_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDP9 dp9_src dacp9 50
VDP8 dp8_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDP8 dp8_src dacp8 50
VDP7 dp7_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDP7 dp7_src dacp7 50
VDP6 dp6_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDP6 dp6_src dacp6 50
VDP5 dp5_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDP5 dp5_src dacp5 50
VDP4 dp4_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDP4 dp4_src dacp4 50
VDP3 dp3_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDP3 dp3_src dacp3 50
VDP2 dp2_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDP2 dp2_src dacp2 50
VDP1 dp1_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDP1 dp1_src dacp1 50
VDP0 dp0_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDP0 dp0_src dacp0 50
VDN9 dn9_src 0 PWL(0 0 119n 0 120n {0*vdd} 200n {0*vdd} 201n {1*vdd} 280n {1*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDN9 dn9_src dacn9 50
VDN8 dn8_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDN8 dn8_src dacn8 50
VDN7 dn7_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDN7 dn7_src dacn7 50
VDN6 dn6_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDN6 dn6_src dacn6 50
VDN5 dn5_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDN5 dn5_src dacn5 50
VDN4 dn4_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDN4 dn4_src dacn4 50
VDN3 dn3_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {1*vdd} 680n {1*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {1*vdd} 1080n {1*vdd} 1081n 0)
RDN3 dn3_src dacn3 50
VDN2 dn2_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDN2 dn2_src dacn2 50
VDN1 dn1_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {0*vdd} 600n {0*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {0*vdd} 1000n {0*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDN1 dn1_src dacn1 50
VDN0 dn0_src 0 PWL(0 0 119n 0 120n {1*vdd} 200n {1*vdd} 201n {0*vdd} 280n {0*vdd} 281n 0 519n 0 520n {1*vdd} 600n {1*vdd} 601n {0*vdd} 680n {0*vdd} 681n 0 919n 0 920n {1*vdd} 1000n {1*vdd} 1001n {0*vdd} 1080n {0*vdd} 1081n 0)
RDN0 dn0_src dacn0 50

XDUT vinp vinn vgp vgn topp topn vcm vgt refp refn
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ run vdd 0 cdac

.options method=gear reltol=1e-4
.save v(lsb) v(topp) v(topn)

.control
tran 0.5n 1080n
rusage time
let lsb_v = v(lsb)[0]
let vdiff = v(topp) - v(topn)
let worst = 0
meas tran v_code512 avg vdiff from=190n to=200n
let error = (v_code512 - (0 * lsb_v - -0.0009766)) / lsb_v
echo "error_code512_lsb = $&error"
if abs(error) > worst
  let worst = abs(error)
end
meas tran v_code511 avg vdiff from=270n to=280n
let error = (v_code511 - (-1 * lsb_v - -0.0009766)) / lsb_v
echo "error_code511_lsb = $&error"
if abs(error) > worst
  let worst = abs(error)
end
meas tran v_code134 avg vdiff from=590n to=600n
let error = (v_code134 - (-378 * lsb_v - -0.7373)) / lsb_v
echo "error_code134_lsb = $&error"
if abs(error) > worst
  let worst = abs(error)
end
meas tran v_code135 avg vdiff from=670n to=680n
let error = (v_code135 - (-377 * lsb_v - -0.7373)) / lsb_v
echo "error_code135_lsb = $&error"
if abs(error) > worst
  let worst = abs(error)
end
echo "transfer_error_lsb = $&worst"

* codes 566 and 567, where the unequal top-plate fringe of the drawn columns shows
let worst = 0
meas tran v_code566 avg vdiff from=990n to=1000n
let error = (v_code566 - (54 * lsb_v - 0.10645)) / lsb_v
echo "error_code566_lsb = $&error"
if abs(error) > worst
  let worst = abs(error)
end
meas tran v_code567 avg vdiff from=1070n to=1080n
let error = (v_code567 - (55 * lsb_v - 0.10645)) / lsb_v
echo "error_code567_lsb = $&error"
if abs(error) > worst
  let worst = abs(error)
end
echo "transfer_566_error_lsb = $&worst"
.endc
.end
