* Plavon jitter review: noise of the kit's rppd resistor and of lv and hv MOS devices

* Each device is fed by an ideal current source, which is silent, so the input-referred noise of a
* run is the device's own noise current.
vdd vdd 0 {vdd}

ir 0 nr dc 20n ac 1
xr nr 0 0 rppd w=0.5u l=96u b=199

iln 0 nln dc 4n ac 1
xln nln nln 0 0 sg13_lv_nmos w=0.3u l=5u

ilp nlp 0 dc 4n ac 1
xlp nlp nlp vdd vdd sg13_lv_pmos w=1u l=10u

ihn 0 nhn dc 4n ac 1
xhn nhn nhn 0 0 sg13_hv_nmos w=0.3u l=0.45u

ihp nhp 0 dc 4n ac 1
xhp nhp nhp vdd vdd sg13_hv_pmos w=0.3u l=0.45u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

noise v(nr) ir dec 10 1 100meg
setplot noise1
wrdata noise_rppd.txt inoise_spectrum onoise_spectrum

noise v(nln) iln dec 10 1 100meg
setplot noise3
wrdata noise_lv_nmos.txt inoise_spectrum onoise_spectrum

noise v(vdd, nlp) ilp dec 10 1 100meg
setplot noise5
wrdata noise_lv_pmos.txt inoise_spectrum onoise_spectrum

noise v(nhn) ihn dec 10 1 100meg
setplot noise7
wrdata noise_hv_nmos.txt inoise_spectrum onoise_spectrum

noise v(vdd, nhp) ihp dec 10 1 100meg
setplot noise9
wrdata noise_hv_pmos.txt inoise_spectrum onoise_spectrum
.endc
.end
