v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1500 -600 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -1500 -570 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -1500 -540 0 0 {name=p3 lab=VDDD}
C {ipin.sym} -1500 -510 0 0 {name=p4 lab=VSSD}
C {ipin.sym} -1500 -480 0 0 {name=p5 lab=INP}
C {ipin.sym} -1500 -450 0 0 {name=p6 lab=INN}
C {ipin.sym} -1500 -420 0 0 {name=p7 lab=VREFP}
C {ipin.sym} -1500 -390 0 0 {name=p8 lab=VREFN}
C {ipin.sym} -1500 -360 0 0 {name=p9 lab=VCM}
C {ipin.sym} -1500 -330 0 0 {name=p10 lab=CLK}
C {ipin.sym} -1500 -300 0 0 {name=p11 lab=RSTN}
C {ipin.sym} -1500 -270 0 0 {name=p12 lab=G1}
C {ipin.sym} -1500 -240 0 0 {name=p13 lab=G0}
C {ipin.sym} -1500 -210 0 0 {name=p14 lab=T7}
C {ipin.sym} -1500 -180 0 0 {name=p15 lab=T6}
C {ipin.sym} -1500 -150 0 0 {name=p16 lab=T5}
C {ipin.sym} -1500 -120 0 0 {name=p17 lab=T4}
C {ipin.sym} -1500 -90 0 0 {name=p18 lab=T3}
C {ipin.sym} -1500 -60 0 0 {name=p19 lab=T2}
C {ipin.sym} -1500 -30 0 0 {name=p20 lab=T1}
C {ipin.sym} -1500 0 0 0 {name=p21 lab=T0}
C {ipin.sym} -1500 30 0 0 {name=p22 lab=SHORT}
C {opin.sym} -1500 60 0 0 {name=p23 lab=BS}
C {opin.sym} -1500 90 0 0 {name=p24 lab=D1}
C {opin.sym} -1500 120 0 0 {name=p25 lab=D0}
C {bias.sym} -900 -700 0 0 {name=XBIAS}
N -1080 -760 -1040 -760 {lab=VREFP}
C {lab_pin.sym} -1080 -760 0 0 {name=l_XBIAS_VREFP lab=VREFP}
N -1080 -740 -1040 -740 {lab=VREFN}
C {lab_pin.sym} -1080 -740 0 0 {name=l_XBIAS_VREFN lab=VREFN}
N -760 -760 -720 -760 {lab=IB_LS}
C {lab_pin.sym} -720 -760 0 1 {name=l_XBIAS_IB_LS lab=IB_LS}
N -760 -740 -720 -740 {lab=IU_REF}
C {lab_pin.sym} -720 -740 0 1 {name=l_XBIAS_IU_REF lab=IU_REF}
N -760 -720 -720 -720 {lab=IB_A1}
C {lab_pin.sym} -720 -720 0 1 {name=l_XBIAS_IB_A1 lab=IB_A1}
N -760 -700 -720 -700 {lab=IB_A2}
C {lab_pin.sym} -720 -700 0 1 {name=l_XBIAS_IB_A2 lab=IB_A2}
N -760 -680 -720 -680 {lab=IB_A3}
C {lab_pin.sym} -720 -680 0 1 {name=l_XBIAS_IB_A3 lab=IB_A3}
N -760 -660 -720 -660 {lab=IB_OTA1}
C {lab_pin.sym} -720 -660 0 1 {name=l_XBIAS_IB_OTA1 lab=IB_OTA1}
N -760 -640 -720 -640 {lab=IB_OTA2}
C {lab_pin.sym} -720 -640 0 1 {name=l_XBIAS_IB_OTA2 lab=IB_OTA2}
N -900 -830 -900 -800 {lab=VDDA}
C {lab_pin.sym} -900 -830 1 0 {name=l_XBIAS_VDD lab=VDDA}
N -900 -600 -900 -570 {lab=VSSA}
C {lab_pin.sym} -900 -570 3 0 {name=l_XBIAS_VSS lab=VSSA}
C {level_shifter.sym} -900 -150 0 0 {name=XLS}
N -1080 -270 -1040 -270 {lab=INP}
C {lab_pin.sym} -1080 -270 0 0 {name=l_XLS_INP lab=INP}
N -1080 -250 -1040 -250 {lab=INN}
C {lab_pin.sym} -1080 -250 0 0 {name=l_XLS_INN lab=INN}
N -1080 -230 -1040 -230 {lab=SHORT}
C {lab_pin.sym} -1080 -230 0 0 {name=l_XLS_SHORT lab=SHORT}
N -1080 -210 -1040 -210 {lab=T7}
C {lab_pin.sym} -1080 -210 0 0 {name=l_XLS_T7 lab=T7}
N -1080 -190 -1040 -190 {lab=T6}
C {lab_pin.sym} -1080 -190 0 0 {name=l_XLS_T6 lab=T6}
N -1080 -170 -1040 -170 {lab=T5}
C {lab_pin.sym} -1080 -170 0 0 {name=l_XLS_T5 lab=T5}
N -1080 -150 -1040 -150 {lab=T4}
C {lab_pin.sym} -1080 -150 0 0 {name=l_XLS_T4 lab=T4}
N -1080 -130 -1040 -130 {lab=T3}
C {lab_pin.sym} -1080 -130 0 0 {name=l_XLS_T3 lab=T3}
N -1080 -110 -1040 -110 {lab=T2}
C {lab_pin.sym} -1080 -110 0 0 {name=l_XLS_T2 lab=T2}
N -1080 -90 -1040 -90 {lab=T1}
C {lab_pin.sym} -1080 -90 0 0 {name=l_XLS_T1 lab=T1}
N -1080 -70 -1040 -70 {lab=T0}
C {lab_pin.sym} -1080 -70 0 0 {name=l_XLS_T0 lab=T0}
N -760 -270 -720 -270 {lab=LSP}
C {lab_pin.sym} -720 -270 0 1 {name=l_XLS_LSP lab=LSP}
N -760 -250 -720 -250 {lab=LSN}
C {lab_pin.sym} -720 -250 0 1 {name=l_XLS_LSN lab=LSN}
N -1080 -50 -1040 -50 {lab=IB_LS}
C {lab_pin.sym} -1080 -50 0 0 {name=l_XLS_IB_LS lab=IB_LS}
N -1080 -30 -1040 -30 {lab=IU_REF}
C {lab_pin.sym} -1080 -30 0 0 {name=l_XLS_IU_REF lab=IU_REF}
N -900 -340 -900 -310 {lab=VDDA}
C {lab_pin.sym} -900 -340 1 0 {name=l_XLS_VDD lab=VDDA}
N -900 10 -900 40 {lab=VSSA}
C {lab_pin.sym} -900 40 3 0 {name=l_XLS_VSS lab=VSSA}
C {pgia.sym} -300 -150 0 0 {name=XPGIA}
N -480 -260 -440 -260 {lab=LSP}
C {lab_pin.sym} -480 -260 0 0 {name=l_XPGIA_LSP lab=LSP}
N -480 -240 -440 -240 {lab=LSN}
C {lab_pin.sym} -480 -240 0 0 {name=l_XPGIA_LSN lab=LSN}
N -160 -260 -120 -260 {lab=OUT}
C {lab_pin.sym} -120 -260 0 1 {name=l_XPGIA_OUT lab=OUT}
N -480 -220 -440 -220 {lab=VCM}
C {lab_pin.sym} -480 -220 0 0 {name=l_XPGIA_VCM lab=VCM}
N -480 -200 -440 -200 {lab=S1}
C {lab_pin.sym} -480 -200 0 0 {name=l_XPGIA_S1 lab=S1}
N -480 -180 -440 -180 {lab=S8}
C {lab_pin.sym} -480 -180 0 0 {name=l_XPGIA_S8 lab=S8}
N -480 -160 -440 -160 {lab=S64}
C {lab_pin.sym} -480 -160 0 0 {name=l_XPGIA_S64 lab=S64}
N -480 -140 -440 -140 {lab=S1B}
C {lab_pin.sym} -480 -140 0 0 {name=l_XPGIA_S1B lab=S1B}
N -480 -120 -440 -120 {lab=S8B}
C {lab_pin.sym} -480 -120 0 0 {name=l_XPGIA_S8B lab=S8B}
N -480 -100 -440 -100 {lab=S64B}
C {lab_pin.sym} -480 -100 0 0 {name=l_XPGIA_S64B lab=S64B}
N -480 -80 -440 -80 {lab=IB_A1}
C {lab_pin.sym} -480 -80 0 0 {name=l_XPGIA_IB_A1 lab=IB_A1}
N -480 -60 -440 -60 {lab=IB_A2}
C {lab_pin.sym} -480 -60 0 0 {name=l_XPGIA_IB_A2 lab=IB_A2}
N -480 -40 -440 -40 {lab=IB_A3}
C {lab_pin.sym} -480 -40 0 0 {name=l_XPGIA_IB_A3 lab=IB_A3}
N -300 -330 -300 -300 {lab=VDDA}
C {lab_pin.sym} -300 -330 1 0 {name=l_XPGIA_VDD lab=VDDA}
N -300 0 -300 30 {lab=VSSA}
C {lab_pin.sym} -300 30 3 0 {name=l_XPGIA_VSS lab=VSSA}
C {integ1.sym} 300 -150 0 0 {name=XI1}
N 120 -380 160 -380 {lab=OUT}
C {lab_pin.sym} 120 -380 0 0 {name=l_XI1_VIP lab=OUT}
N 120 -360 160 -360 {lab=VCM}
C {lab_pin.sym} 120 -360 0 0 {name=l_XI1_VIN lab=VCM}
N 440 -380 480 -380 {lab=X1P}
C {lab_pin.sym} 480 -380 0 1 {name=l_XI1_OUTP lab=X1P}
N 440 -360 480 -360 {lab=X1N}
C {lab_pin.sym} 480 -360 0 1 {name=l_XI1_OUTN lab=X1N}
N 120 -340 160 -340 {lab=VCM}
C {lab_pin.sym} 120 -340 0 0 {name=l_XI1_VCM lab=VCM}
N 120 -320 160 -320 {lab=VREFP}
C {lab_pin.sym} 120 -320 0 0 {name=l_XI1_VREFP lab=VREFP}
N 120 -300 160 -300 {lab=VREFN}
C {lab_pin.sym} 120 -300 0 0 {name=l_XI1_VREFN lab=VREFN}
N 120 -280 160 -280 {lab=P1}
C {lab_pin.sym} 120 -280 0 0 {name=l_XI1_P1 lab=P1}
N 120 -260 160 -260 {lab=P1B}
C {lab_pin.sym} 120 -260 0 0 {name=l_XI1_P1B lab=P1B}
N 120 -240 160 -240 {lab=P2}
C {lab_pin.sym} 120 -240 0 0 {name=l_XI1_P2 lab=P2}
N 120 -220 160 -220 {lab=P2B}
C {lab_pin.sym} 120 -220 0 0 {name=l_XI1_P2B lab=P2B}
N 120 -200 160 -200 {lab=P1E}
C {lab_pin.sym} 120 -200 0 0 {name=l_XI1_P1E lab=P1E}
N 120 -180 160 -180 {lab=P1EB}
C {lab_pin.sym} 120 -180 0 0 {name=l_XI1_P1EB lab=P1EB}
N 120 -160 160 -160 {lab=P2E}
C {lab_pin.sym} 120 -160 0 0 {name=l_XI1_P2E lab=P2E}
N 120 -140 160 -140 {lab=P2EB}
C {lab_pin.sym} 120 -140 0 0 {name=l_XI1_P2EB lab=P2EB}
N 120 -120 160 -120 {lab=DAP}
C {lab_pin.sym} 120 -120 0 0 {name=l_XI1_DAP lab=DAP}
N 120 -100 160 -100 {lab=DAPB}
C {lab_pin.sym} 120 -100 0 0 {name=l_XI1_DAPB lab=DAPB}
N 120 -80 160 -80 {lab=DAN}
C {lab_pin.sym} 120 -80 0 0 {name=l_XI1_DAN lab=DAN}
N 120 -60 160 -60 {lab=DANB}
C {lab_pin.sym} 120 -60 0 0 {name=l_XI1_DANB lab=DANB}
N 120 -40 160 -40 {lab=DBP}
C {lab_pin.sym} 120 -40 0 0 {name=l_XI1_DBP lab=DBP}
N 120 -20 160 -20 {lab=DBPB}
C {lab_pin.sym} 120 -20 0 0 {name=l_XI1_DBPB lab=DBPB}
N 120 0 160 0 {lab=DBN}
C {lab_pin.sym} 120 0 0 0 {name=l_XI1_DBN lab=DBN}
N 120 20 160 20 {lab=DBNB}
C {lab_pin.sym} 120 20 0 0 {name=l_XI1_DBNB lab=DBNB}
N 120 40 160 40 {lab=RST}
C {lab_pin.sym} 120 40 0 0 {name=l_XI1_RST lab=RST}
N 120 60 160 60 {lab=RSTB}
C {lab_pin.sym} 120 60 0 0 {name=l_XI1_RSTB lab=RSTB}
N 120 80 160 80 {lab=IB_OTA1}
C {lab_pin.sym} 120 80 0 0 {name=l_XI1_IB lab=IB_OTA1}
N 300 -450 300 -420 {lab=VDDA}
C {lab_pin.sym} 300 -450 1 0 {name=l_XI1_VDD lab=VDDA}
N 300 120 300 150 {lab=VSSA}
C {lab_pin.sym} 300 150 3 0 {name=l_XI1_VSS lab=VSSA}
C {integ2.sym} 900 -150 0 0 {name=XI2}
N 720 -380 760 -380 {lab=X1P}
C {lab_pin.sym} 720 -380 0 0 {name=l_XI2_VIP lab=X1P}
N 720 -360 760 -360 {lab=X1N}
C {lab_pin.sym} 720 -360 0 0 {name=l_XI2_VIN lab=X1N}
N 1040 -380 1080 -380 {lab=X2P}
C {lab_pin.sym} 1080 -380 0 1 {name=l_XI2_OUTP lab=X2P}
N 1040 -360 1080 -360 {lab=X2N}
C {lab_pin.sym} 1080 -360 0 1 {name=l_XI2_OUTN lab=X2N}
N 720 -340 760 -340 {lab=VCM}
C {lab_pin.sym} 720 -340 0 0 {name=l_XI2_VCM lab=VCM}
N 720 -320 760 -320 {lab=VREFP}
C {lab_pin.sym} 720 -320 0 0 {name=l_XI2_VREFP lab=VREFP}
N 720 -300 760 -300 {lab=VREFN}
C {lab_pin.sym} 720 -300 0 0 {name=l_XI2_VREFN lab=VREFN}
N 720 -280 760 -280 {lab=P1}
C {lab_pin.sym} 720 -280 0 0 {name=l_XI2_P1 lab=P1}
N 720 -260 760 -260 {lab=P1B}
C {lab_pin.sym} 720 -260 0 0 {name=l_XI2_P1B lab=P1B}
N 720 -240 760 -240 {lab=P2}
C {lab_pin.sym} 720 -240 0 0 {name=l_XI2_P2 lab=P2}
N 720 -220 760 -220 {lab=P2B}
C {lab_pin.sym} 720 -220 0 0 {name=l_XI2_P2B lab=P2B}
N 720 -200 760 -200 {lab=P1E}
C {lab_pin.sym} 720 -200 0 0 {name=l_XI2_P1E lab=P1E}
N 720 -180 760 -180 {lab=P1EB}
C {lab_pin.sym} 720 -180 0 0 {name=l_XI2_P1EB lab=P1EB}
N 720 -160 760 -160 {lab=P2E}
C {lab_pin.sym} 720 -160 0 0 {name=l_XI2_P2E lab=P2E}
N 720 -140 760 -140 {lab=P2EB}
C {lab_pin.sym} 720 -140 0 0 {name=l_XI2_P2EB lab=P2EB}
N 720 -120 760 -120 {lab=DAP}
C {lab_pin.sym} 720 -120 0 0 {name=l_XI2_DAP lab=DAP}
N 720 -100 760 -100 {lab=DAPB}
C {lab_pin.sym} 720 -100 0 0 {name=l_XI2_DAPB lab=DAPB}
N 720 -80 760 -80 {lab=DAN}
C {lab_pin.sym} 720 -80 0 0 {name=l_XI2_DAN lab=DAN}
N 720 -60 760 -60 {lab=DANB}
C {lab_pin.sym} 720 -60 0 0 {name=l_XI2_DANB lab=DANB}
N 720 -40 760 -40 {lab=DBP}
C {lab_pin.sym} 720 -40 0 0 {name=l_XI2_DBP lab=DBP}
N 720 -20 760 -20 {lab=DBPB}
C {lab_pin.sym} 720 -20 0 0 {name=l_XI2_DBPB lab=DBPB}
N 720 0 760 0 {lab=DBN}
C {lab_pin.sym} 720 0 0 0 {name=l_XI2_DBN lab=DBN}
N 720 20 760 20 {lab=DBNB}
C {lab_pin.sym} 720 20 0 0 {name=l_XI2_DBNB lab=DBNB}
N 720 40 760 40 {lab=RST}
C {lab_pin.sym} 720 40 0 0 {name=l_XI2_RST lab=RST}
N 720 60 760 60 {lab=RSTB}
C {lab_pin.sym} 720 60 0 0 {name=l_XI2_RSTB lab=RSTB}
N 720 80 760 80 {lab=IB_OTA2}
C {lab_pin.sym} 720 80 0 0 {name=l_XI2_IB lab=IB_OTA2}
N 900 -450 900 -420 {lab=VDDA}
C {lab_pin.sym} 900 -450 1 0 {name=l_XI2_VDD lab=VDDA}
N 900 120 900 150 {lab=VSSA}
C {lab_pin.sym} 900 150 3 0 {name=l_XI2_VSS lab=VSSA}
C {comparator.sym} 1500 -150 0 0 {name=XCMP}
N 1320 -180 1360 -180 {lab=X2P}
C {lab_pin.sym} 1320 -180 0 0 {name=l_XCMP_INP lab=X2P}
N 1320 -160 1360 -160 {lab=X2N}
C {lab_pin.sym} 1320 -160 0 0 {name=l_XCMP_INN lab=X2N}
N 1320 -140 1360 -140 {lab=LATCH}
C {lab_pin.sym} 1320 -140 0 0 {name=l_XCMP_LATCH lab=LATCH}
N 1320 -120 1360 -120 {lab=RSTB}
C {lab_pin.sym} 1320 -120 0 0 {name=l_XCMP_RSTB lab=RSTB}
N 1640 -180 1680 -180 {lab=Q}
C {lab_pin.sym} 1680 -180 0 1 {name=l_XCMP_Q lab=Q}
N 1640 -160 1680 -160 {lab=QB}
C {lab_pin.sym} 1680 -160 0 1 {name=l_XCMP_QB lab=QB}
N 1500 -250 1500 -220 {lab=VDDD}
C {lab_pin.sym} 1500 -250 1 0 {name=l_XCMP_VDD lab=VDDD}
N 1500 -80 1500 -50 {lab=VSSD}
C {lab_pin.sym} 1500 -50 3 0 {name=l_XCMP_VSS lab=VSSD}
C {clkgen.sym} 300 700 0 0 {name=XCK}
N 100 430 140 430 {lab=CLK}
C {lab_pin.sym} 100 430 0 0 {name=l_XCK_CLK lab=CLK}
N 100 450 140 450 {lab=RSTN}
C {lab_pin.sym} 100 450 0 0 {name=l_XCK_RSTN lab=RSTN}
N 100 470 140 470 {lab=Q}
C {lab_pin.sym} 100 470 0 0 {name=l_XCK_Q lab=Q}
N 100 490 140 490 {lab=G1}
C {lab_pin.sym} 100 490 0 0 {name=l_XCK_G1 lab=G1}
N 100 510 140 510 {lab=G0}
C {lab_pin.sym} 100 510 0 0 {name=l_XCK_G0 lab=G0}
N 460 430 500 430 {lab=P1}
C {lab_pin.sym} 500 430 0 1 {name=l_XCK_P1 lab=P1}
N 460 450 500 450 {lab=P1B}
C {lab_pin.sym} 500 450 0 1 {name=l_XCK_P1B lab=P1B}
N 460 470 500 470 {lab=P2}
C {lab_pin.sym} 500 470 0 1 {name=l_XCK_P2 lab=P2}
N 460 490 500 490 {lab=P2B}
C {lab_pin.sym} 500 490 0 1 {name=l_XCK_P2B lab=P2B}
N 460 510 500 510 {lab=P1E}
C {lab_pin.sym} 500 510 0 1 {name=l_XCK_P1E lab=P1E}
N 460 530 500 530 {lab=P1EB}
C {lab_pin.sym} 500 530 0 1 {name=l_XCK_P1EB lab=P1EB}
N 460 550 500 550 {lab=P2E}
C {lab_pin.sym} 500 550 0 1 {name=l_XCK_P2E lab=P2E}
N 460 570 500 570 {lab=P2EB}
C {lab_pin.sym} 500 570 0 1 {name=l_XCK_P2EB lab=P2EB}
N 460 590 500 590 {lab=DAP}
C {lab_pin.sym} 500 590 0 1 {name=l_XCK_DAP lab=DAP}
N 460 610 500 610 {lab=DAPB}
C {lab_pin.sym} 500 610 0 1 {name=l_XCK_DAPB lab=DAPB}
N 460 630 500 630 {lab=DAN}
C {lab_pin.sym} 500 630 0 1 {name=l_XCK_DAN lab=DAN}
N 460 650 500 650 {lab=DANB}
C {lab_pin.sym} 500 650 0 1 {name=l_XCK_DANB lab=DANB}
N 460 670 500 670 {lab=DBP}
C {lab_pin.sym} 500 670 0 1 {name=l_XCK_DBP lab=DBP}
N 460 690 500 690 {lab=DBPB}
C {lab_pin.sym} 500 690 0 1 {name=l_XCK_DBPB lab=DBPB}
N 460 710 500 710 {lab=DBN}
C {lab_pin.sym} 500 710 0 1 {name=l_XCK_DBN lab=DBN}
N 460 730 500 730 {lab=DBNB}
C {lab_pin.sym} 500 730 0 1 {name=l_XCK_DBNB lab=DBNB}
N 460 750 500 750 {lab=LATCH}
C {lab_pin.sym} 500 750 0 1 {name=l_XCK_LATCH lab=LATCH}
N 460 770 500 770 {lab=RST}
C {lab_pin.sym} 500 770 0 1 {name=l_XCK_RST lab=RST}
N 460 790 500 790 {lab=RSTB}
C {lab_pin.sym} 500 790 0 1 {name=l_XCK_RSTB lab=RSTB}
N 460 810 500 810 {lab=BS}
C {lab_pin.sym} 500 810 0 1 {name=l_XCK_BS lab=BS}
N 460 830 500 830 {lab=D1}
C {lab_pin.sym} 500 830 0 1 {name=l_XCK_D1 lab=D1}
N 460 850 500 850 {lab=D0}
C {lab_pin.sym} 500 850 0 1 {name=l_XCK_D0 lab=D0}
N 460 870 500 870 {lab=S1}
C {lab_pin.sym} 500 870 0 1 {name=l_XCK_S1 lab=S1}
N 460 890 500 890 {lab=S8}
C {lab_pin.sym} 500 890 0 1 {name=l_XCK_S8 lab=S8}
N 460 910 500 910 {lab=S64}
C {lab_pin.sym} 500 910 0 1 {name=l_XCK_S64 lab=S64}
N 460 930 500 930 {lab=S1B}
C {lab_pin.sym} 500 930 0 1 {name=l_XCK_S1B lab=S1B}
N 460 950 500 950 {lab=S8B}
C {lab_pin.sym} 500 950 0 1 {name=l_XCK_S8B lab=S8B}
N 460 970 500 970 {lab=S64B}
C {lab_pin.sym} 500 970 0 1 {name=l_XCK_S64B lab=S64B}
N 300 360 300 390 {lab=VDDD}
C {lab_pin.sym} 300 360 1 0 {name=l_XCK_VDD lab=VDDD}
N 300 1010 300 1040 {lab=VSSD}
C {lab_pin.sym} 300 1040 3 0 {name=l_XCK_VSS lab=VSSD}
C {capa.sym} -900 1300 0 0 {name=CW_LSP value=20f}
C {lab_pin.sym} -900 1270 1 0 {name=l_CW_LSP_p lab=LSP}
C {lab_pin.sym} -900 1330 3 0 {name=l_CW_LSP_m lab=VSSA}
C {capa.sym} -780 1300 0 0 {name=CW_LSN value=20f}
C {lab_pin.sym} -780 1270 1 0 {name=l_CW_LSN_p lab=LSN}
C {lab_pin.sym} -780 1330 3 0 {name=l_CW_LSN_m lab=VSSA}
C {capa.sym} -660 1300 0 0 {name=CW_OUT value=50f}
C {lab_pin.sym} -660 1270 1 0 {name=l_CW_OUT_p lab=OUT}
C {lab_pin.sym} -660 1330 3 0 {name=l_CW_OUT_m lab=VSSA}
C {capa.sym} -540 1300 0 0 {name=CW_X1P value=20f}
C {lab_pin.sym} -540 1270 1 0 {name=l_CW_X1P_p lab=X1P}
C {lab_pin.sym} -540 1330 3 0 {name=l_CW_X1P_m lab=VSSA}
C {capa.sym} -420 1300 0 0 {name=CW_X1N value=20f}
C {lab_pin.sym} -420 1270 1 0 {name=l_CW_X1N_p lab=X1N}
C {lab_pin.sym} -420 1330 3 0 {name=l_CW_X1N_m lab=VSSA}
C {capa.sym} -300 1300 0 0 {name=CW_X2P value=20f}
C {lab_pin.sym} -300 1270 1 0 {name=l_CW_X2P_p lab=X2P}
C {lab_pin.sym} -300 1330 3 0 {name=l_CW_X2P_m lab=VSSA}
C {capa.sym} -180 1300 0 0 {name=CW_X2N value=20f}
C {lab_pin.sym} -180 1270 1 0 {name=l_CW_X2N_p lab=X2N}
C {lab_pin.sym} -180 1330 3 0 {name=l_CW_X2N_m lab=VSSA}
C {capa.sym} -60 1300 0 0 {name=CW_Q value=20f}
C {lab_pin.sym} -60 1270 1 0 {name=l_CW_Q_p lab=Q}
C {lab_pin.sym} -60 1330 3 0 {name=l_CW_Q_m lab=VSSD}
C {capa.sym} 60 1300 0 0 {name=CW_P1 value=50f}
C {lab_pin.sym} 60 1270 1 0 {name=l_CW_P1_p lab=P1}
C {lab_pin.sym} 60 1330 3 0 {name=l_CW_P1_m lab=VSSD}
C {capa.sym} 180 1300 0 0 {name=CW_P2 value=50f}
C {lab_pin.sym} 180 1270 1 0 {name=l_CW_P2_p lab=P2}
C {lab_pin.sym} 180 1330 3 0 {name=l_CW_P2_m lab=VSSD}
C {capa.sym} 300 1300 0 0 {name=CW_P1B value=50f}
C {lab_pin.sym} 300 1270 1 0 {name=l_CW_P1B_p lab=P1B}
C {lab_pin.sym} 300 1330 3 0 {name=l_CW_P1B_m lab=VSSD}
C {capa.sym} 420 1300 0 0 {name=CW_P2B value=50f}
C {lab_pin.sym} 420 1270 1 0 {name=l_CW_P2B_p lab=P2B}
C {lab_pin.sym} 420 1330 3 0 {name=l_CW_P2B_m lab=VSSD}
C {capa.sym} 540 1300 0 0 {name=CW_P1E value=50f}
C {lab_pin.sym} 540 1270 1 0 {name=l_CW_P1E_p lab=P1E}
C {lab_pin.sym} 540 1330 3 0 {name=l_CW_P1E_m lab=VSSD}
C {capa.sym} 660 1300 0 0 {name=CW_P2E value=50f}
C {lab_pin.sym} 660 1270 1 0 {name=l_CW_P2E_p lab=P2E}
C {lab_pin.sym} 660 1330 3 0 {name=l_CW_P2E_m lab=VSSD}
C {capa.sym} 780 1300 0 0 {name=CW_P1EB value=50f}
C {lab_pin.sym} 780 1270 1 0 {name=l_CW_P1EB_p lab=P1EB}
C {lab_pin.sym} 780 1330 3 0 {name=l_CW_P1EB_m lab=VSSD}
C {capa.sym} 900 1300 0 0 {name=CW_P2EB value=50f}
C {lab_pin.sym} 900 1270 1 0 {name=l_CW_P2EB_p lab=P2EB}
C {lab_pin.sym} 900 1330 3 0 {name=l_CW_P2EB_m lab=VSSD}
T {heitrim: the top of the Heitrim channel. It wires the blocks and nothing else
(the architecture's block diagram). Each block is a symbol whose netlist is one
instance line of its hand-written SPICE subcircuit (design/CELL.spice); no block
has a schematic below it, so the netlist holds no leaf and a bench that gets the
leaf cells from signoff has each defined once. Netlist: make netlist
(build/xschem/heitrim.spice, .subckt heitrim with the pins in the order below).

Pins: supplies VDDA/VSSA (analog) and VDDD/VSSD (clocks, switch drivers,
latches); INP/INN Kelvin sense; VREFP/VREFN/VCM from the bench; CLK 512 kHz;
RSTN low = reset; G1 G0 gain; T7..T0 trim code (offset binary, 128 = no
correction); SHORT high = inputs shorted; BS bit of each half period;
D1 D0 the two bits of the previous period (D0 first).} -1500 -1100 0 0 0.4 0.4 {}
T {Estimated wire loads (schematic only; they go once a block is drawn and
extracted): 20 fF for a short local net, 50 fF for a net that runs between
blocks across the macro (about 250 um of metal 2 at 0.2 fF/um).} -900 1150 0 0 0.4 0.4 {}
