* ------------------------------------------------------------------------
* lo_chain.spice   Quadrature divider, LO buffers and converters
* ------------------------------------------------------------------------
* The leaf cells are netlisted from xschem and included by the deck that
* uses this level.

.subckt lo_chain vdd_cml vdd vss ckp ckn lo_ip lo_in lo_qp lo_qn div_clk
+ ib_div ib_bufi ib_bufq ib_cvi ib_cvq en

* ------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------
xdiv    vdd_cml vss ckp ckn i_p i_n q_p q_n ib_div en       div2_cml

* ------------------------------------------------------------------------
* LO buffers
* ------------------------------------------------------------------------
xbufi   vdd_cml vss i_p i_n lo_ip lo_in ib_bufi en          lo_buffer
xbufq   vdd_cml vss q_p q_n lo_qp lo_qn ib_bufq en          lo_buffer

* ------------------------------------------------------------------------
* Converters
* ------------------------------------------------------------------------
* The Q converter is a dummy that keeps the divider loads equal. Its output
* drives the clock input of a second tspc_div2, held disabled. Its clock
* gates load the converter as the I side's do, and an enabled TSPC cell on
* a converter at its mid-rail bias is a three-stage ring at the operating
* point, which failed to converge in the quad bench at ss.
xcvi    vdd vss i_p i_n div_clk ib_cvi en                   cml2cmos
xcvq    vdd vss q_p q_n dummy_clk ib_cvq en                 cml2cmos
xdummy  vdd vss dummy_clk dummy_out vss                     tspc_div2

* ------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------
xwip    i_p         vss  cparasitic  c=10f
xwin    i_n         vss  cparasitic  c=10f
xwqp    q_p         vss  cparasitic  c=10f
xwqn    q_n         vss  cparasitic  c=10f
xwclk   dummy_clk   vss  cparasitic  c=3f
xwout   dummy_out   vss  cparasitic  c=3f

.ends lo_chain
