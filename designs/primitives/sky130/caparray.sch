v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by schematics.py} -200 -280 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=CA}
C {iopin.sym} -160 -200 0 0 {name=p2 lab=CB}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=CC}
C {iopin.sym} -160 -160 0 0 {name=p4 lab=BOT}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=DUM}
C {iopin.sym} -160 -120 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA1 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p7 lab=CA}
C {lab_pin.sym} 0 30 0 0 {name=p8 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CA2 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=p9 lab=CA}
C {lab_pin.sym} 240 30 0 0 {name=p10 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CB1 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=p11 lab=CB}
C {lab_pin.sym} 480 30 0 0 {name=p12 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CB2 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=p13 lab=CB}
C {lab_pin.sym} 720 30 0 0 {name=p14 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CC1 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=p15 lab=CC}
C {lab_pin.sym} 960 30 0 0 {name=p16 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CC2 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p17 lab=CC}
C {lab_pin.sym} 1200 30 0 0 {name=p18 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CC3 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=p19 lab=CC}
C {lab_pin.sym} 1440 30 0 0 {name=p20 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CC4 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=p21 lab=CC}
C {lab_pin.sym} 1680 30 0 0 {name=p22 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=D1 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=p23 lab=DUM}
C {lab_pin.sym} 1920 30 0 0 {name=p24 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 0 0 0 {name=D2 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=p25 lab=DUM}
C {lab_pin.sym} 2160 30 0 0 {name=p26 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=D3 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=p27 lab=DUM}
C {lab_pin.sym} 0 190 0 0 {name=p28 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 160 0 0 {name=D4 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=p29 lab=DUM}
C {lab_pin.sym} 240 190 0 0 {name=p30 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 160 0 0 {name=D5 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=p31 lab=DUM}
C {lab_pin.sym} 480 190 0 0 {name=p32 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 160 0 0 {name=D6 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=p33 lab=DUM}
C {lab_pin.sym} 720 190 0 0 {name=p34 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 160 0 0 {name=D7 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=p35 lab=DUM}
C {lab_pin.sym} 960 190 0 0 {name=p36 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=D8 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=p37 lab=DUM}
C {lab_pin.sym} 1200 190 0 0 {name=p38 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 160 0 0 {name=D9 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 130 0 0 {name=p39 lab=DUM}
C {lab_pin.sym} 1440 190 0 0 {name=p40 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 160 0 0 {name=D10 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=p41 lab=DUM}
C {lab_pin.sym} 1680 190 0 0 {name=p42 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 160 0 0 {name=D11 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 130 0 0 {name=p43 lab=DUM}
C {lab_pin.sym} 1920 190 0 0 {name=p44 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 160 0 0 {name=D12 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 130 0 0 {name=p45 lab=DUM}
C {lab_pin.sym} 2160 190 0 0 {name=p46 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=D13 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=p47 lab=DUM}
C {lab_pin.sym} 0 350 0 0 {name=p48 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 320 0 0 {name=D14 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=p49 lab=DUM}
C {lab_pin.sym} 240 350 0 0 {name=p50 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 320 0 0 {name=D15 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=p51 lab=DUM}
C {lab_pin.sym} 480 350 0 0 {name=p52 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 320 0 0 {name=D16 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=p53 lab=DUM}
C {lab_pin.sym} 720 350 0 0 {name=p54 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 320 0 0 {name=D17 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=p55 lab=DUM}
C {lab_pin.sym} 960 350 0 0 {name=p56 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=D18 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=p57 lab=DUM}
C {lab_pin.sym} 1200 350 0 0 {name=p58 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 320 0 0 {name=D19 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=p59 lab=DUM}
C {lab_pin.sym} 1440 350 0 0 {name=p60 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 320 0 0 {name=D20 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=p61 lab=DUM}
C {lab_pin.sym} 1680 350 0 0 {name=p62 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 320 0 0 {name=D21 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=p63 lab=DUM}
C {lab_pin.sym} 1920 350 0 0 {name=p64 lab=DUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 320 0 0 {name=D22 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 290 0 0 {name=p65 lab=DUM}
C {lab_pin.sym} 2160 350 0 0 {name=p66 lab=DUM}
