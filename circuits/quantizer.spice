*-----------------------------------------------------------------------
* quantizer.spice  comparator with retiming on a delayed clock
*-----------------------------------------------------------------------

.subckt quantizer vdd vss clk inp inn q qb

xbuffer      vdd vss clk      clk_buf clkd_in   clock_buffer
xcomparator  vdd vss clk_buf  inp inn comp_p comp_n  comparator
xdelay       vdd vss clkd_in  clk_late          delay_chain
xlatch       vdd vss clk_late comp_p comp_n q qb  retime_latch

.ends quantizer
