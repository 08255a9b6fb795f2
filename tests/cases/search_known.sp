* Known waveforms for the search bench parser
.subckt probe ref
VG vg ref 0.5193
VA va ref 0.7037
.ends probe
XDUT 0 probe
VC3 code3_o 0 PWL(0 0 0.000105 0 0.00010502 1.8 0.000125 1.8 0.00012502 0)
VC2 code2_o 0 PWL(0 0 0.000125 0 0.00012502 1.8)
VC1 code1_o 0 PWL(0 0 0.000145 0 0.00014502 1.8)
VC0 code0_o 0 PWL(0 0 0.000165 0 0.00016502 1.8)
VH half_o 0 PWL(0 1.8 0.000105 1.8 0.00010502 0 0.000115 0 0.00011502 1.8 0.000125 1.8 0.00012502 0 0.000135 0 0.00013502 1.8 0.000145 1.8 0.00014502 0 0.000155 0 0.00015502 1.8 0.000165 1.8 0.00016502 0 0.000175 0 0.00017502 1.8)
VS strobe_o 0 PWL(0 0 0.00011 0 0.00011002 1.8 0.000115 1.8 0.00011502 0 0.00013 0 0.00013002 1.8 0.000135 1.8 0.00013502 0 0.00015 0 0.00015002 1.8 0.000155 1.8 0.00015502 0 0.00017 0 0.00017002 1.8 0.000175 1.8 0.00017502 0)
VD done_o 0 PWL(0 0 2e-05 0 2.002e-05 1.8 6e-05 1.8 6.002e-05 0 0.00017999 0 0.00018001 1.8)
VM cmp 0 PWL(0 0 0.00011005 0 0.00011007 1.8 0.00013005 1.8 0.00013007 0)
VR vref 0 PWL(0 0 10u 0.5568 105u 0.5568 105.02u 0.60076 125u 0.60076 125.02u 0.57731 145u 0.57731 145.02u 0.58903 165u 0.58903 165.02u 0.59489 175u 0.59489 175.02u 0.59782)
.control
tran 1u 250u 0 1u
set wr_singlescale
set wr_vecnames
wrdata search_known.dat v(vref) v(code3_o) v(code2_o) v(code1_o) v(code0_o) v(half_o) v(strobe_o) v(done_o) v(cmp) v(xdut.vg) v(xdut.va)
.endc
.end
