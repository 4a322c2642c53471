* BLOCKS ON SAMPLER_HOLD'S LOAD
* The sampler_hold bench's stand-in for the DAC, with no comparator or VCM, and its held-plate
* probe sampler on the boosted rail.
XBOOST VDDA 0 CLK VDDA VBOOST sar_boost
XSAMPLER VDDA 0 VBOOST INP INN TOPP TOPN SAMPLE sar_sampler
XBUF_HOLD 0 0 0 VDDD VDDD SAMPLE_LOW sky130_fd_sc_hd__buf_2
VPROBE_INPUT PROBE_INPUT 0 0.5
RPROBE_INP PROBE_INPUT PROBE_INP 1k
RPROBE_INN PROBE_INPUT PROBE_INN 1k
VPROBE_PLATE PROBE_PLATE 0 0.5
XPROBE VDDA 0 VBOOST PROBE_INP PROBE_INN PROBE_PLATE PROBE_PLATE SAMPLE_LOW sar_sampler
XCDACP TOPP 0 sky130_fd_pr__cap_mim_m3_1 w=35.63 l=35.63
XCDACN TOPN 0 sky130_fd_pr__cap_mim_m3_1 w=35.63 l=35.63
CSTRAYP TOPP 0 150f ; estimate, as in sampler_hold
CSTRAYN TOPN 0 150f ; estimate, as in sampler_hold

