.subckt pixel PD VREF VRSTM COL_PD COL_MEM EN_LOOP RST_PIX RST_MEM SEL SEL_B WAKE_H VBN_COMP VBN_STARVE VBP_STARVE VBP_PUMP VDDH VSS
Xcomparator PD VREF WAKE_H VBN_COMP PULSE TRIP_B VDDH VSS comparator
Xchain TRIP_B EN_LOOP WAKE_H VBN_STARVE VBP_STARVE PULSE PUMP VDDH VSS pulse_chain
Xcounter PD MEM PULSE PUMP RST_PIX RST_MEM WAKE_H VBP_PUMP VBN_STARVE VRSTM VDDH VSS reset_counter
Xfollow_pd PD COL_PD SEL SEL_B VDDH VSS follower
Xfollow_mem MEM COL_MEM SEL SEL_B VDDH VSS follower
.ends pixel
