X1 IOUT VG s3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 8
