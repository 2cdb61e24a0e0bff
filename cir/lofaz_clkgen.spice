.subckt lofaz_clkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk p1r_n dvdd vss

* CLOCK SPLIT
* clk_n (one stage) and clk_p (two stages) are sized to cross together at tt. p1e follows clk_n
* and p1 follows clk_p, so any offset between them lands twice over in the p1e lead.
xclkn clk_n clk dvdd vss sg13g2_inv_2              $ loaded by four gate inputs, slowed to meet clk_p
xclkd clk_d clk dvdd vss sg13g2_inv_2              $ light first stage of the clk_p pair
xclkp clk_p clk_d dvdd vss sg13g2_inv_4            $ fast second stage
xeclk eclk clk dvdd vss sg13g2_inv_4               $ 80 fF, one inversion so eclk rises at T/2

* P1E REQUEST
* True and complement requests come from a nor and a nand side by side, so that every pair of
* outputs has the same number of stages. Each gate waits for the other phase at its own output.
xp1eon1 p1e_on clk_n p2 dvdd vss sg13g2_nor2_2     $ two in parallel for the series-pmos rise
xp1eon2 p1e_on clk_n p2 dvdd vss sg13g2_nor2_2
xp1eonn p1e_on_n p2b clk_p dvdd vss sg13g2_nand2_2 $ p2b on the pin next to the output, it comes last

* BOOTSTRAP START
* The p1e request, inverted, lets the bootstrap's pull-down go two stages ahead of p1e: p1r_n
* crosses half the supply about 0.13 ns before p1e at ss_cold (slice_recovery's last transient).
xp1r p1r_n p1e_on dvdd vss sg13g2_inv_4                $ 48 um of the bootstrap's pull-down

* P1 REQUEST
* One more stage than p1e, and the heavier p1 load, give the 86 ps lead of p1 over p1e at tt.
* p1b is made from p1's own request, one stage later still, so that the input gates' pmos
* turns off 150 ps after the sampling instant at tt. Made from the p1e request, p1b rose just
* before the top plates froze and kicked vin and every tap by 15 to 20 mV as Cn stored them.
xp1on p1_on p1e_on_n dvdd vss sg13g2_inv_4         $ drives the p1b predrivers as well; its size trims the lead
xp1onn1 p1_on_n p1_on dvdd vss sg13g2_inv_4        $ inv_4 and inv_2 in parallel: their load on p1_on sets the lead
xp1onn2 p1_on_n p1_on dvdd vss sg13g2_inv_2        $ at 132 ps at ss_cold and 58 ps at ff_cold

* P2 REQUEST
xp2on1 p2_on clk_p p1 dvdd vss sg13g2_nor2_2       $ p1 low is the second non-overlap gap
xp2on2 p2_on clk_p p1 dvdd vss sg13g2_nor2_2
xp2onn1 p2_on_n p1b clk_n dvdd vss sg13g2_nand2_2  $ two in parallel to drive inv_8 on the series-nmos fall
xp2onn2 p2_on_n p1b clk_n dvdd vss sg13g2_nand2_2

* P1E DRIVERS
xp1ea p1e_a p1e_on dvdd vss sg13g2_inv_2           $ fanout 4, delays p1e's fall 40 ps at ss_cold towards p1eb's rise
xp1eo p1e p1e_a dvdd vss sg13g2_inv_8              $ 270 fF, the sampling edge
xp1eba p1eb_a p1e_on_n dvdd vss sg13g2_inv_4
xp1ebo1 p1eb p1eb_a dvdd vss sg13g2_inv_8          $ 390 fF, 16x in all
xp1ebo2 p1eb p1eb_a dvdd vss sg13g2_inv_8

* P1 DRIVERS
xp1a p1_a p1_on dvdd vss sg13g2_inv_4                $ trims the p1e lead with the bootstrap on p1e
xp1o1 p1 p1_a dvdd vss sg13g2_inv_16               $ 0.8 pF of switch gates, 32x in all
xp1o2 p1 p1_a dvdd vss sg13g2_inv_4               $ the input nmos left p1 for the line, so p1 needs less drive to keep its lead
xp1ba p1b_a p1_on_n dvdd vss sg13g2_inv_4          $ fanout 8
xp1bo1 p1b p1b_a dvdd vss sg13g2_inv_16            $ 1 pF, 32x in all
xp1bo2 p1b p1b_a dvdd vss sg13g2_inv_16

* P2 DRIVERS
xp2a p2_a p2_on dvdd vss sg13g2_inv_4
xp2o p2 p2_a dvdd vss sg13g2_inv_16                $ 0.8 pF
xp2ba p2b_a p2_on_n dvdd vss sg13g2_inv_8
xp2bo1 p2b p2b_a dvdd vss sg13g2_inv_16            $ 1 pF, 32x in all
xp2bo2 p2b p2b_a dvdd vss sg13g2_inv_16

* LATCH CLOCK
xlatchdelay lclk_d p2 dvdd vss sg13g2_dlygate4sd3_1 $ about 0.4 ns of the 0.5 ns preamp settling
xlclk lclk lclk_d dvdd vss sg13g2_buf_8             $ 180 fF

* WIRE LOADS
* about 15 um of Metal1 and Metal2 at 0.2 fF/um for every net inside the two cell rows, until
* the generator is drawn
cwclk_n clk_n vss 3f
cwclk_d clk_d vss 3f
cwclk_p clk_p vss 3f
cwp1e_on p1e_on vss 3f
cwp1e_on_n p1e_on_n vss 3f
cwp1_on p1_on vss 3f
cwp1_on_n p1_on_n vss 3f
cwp2_on p2_on vss 3f
cwp2_on_n p2_on_n vss 3f
cwp1e_a p1e_a vss 3f
cwp1eb_a p1eb_a vss 3f
cwp1_a p1_a vss 3f
cwp1b_a p1b_a vss 3f
cwp2_a p2_a vss 3f
cwp2b_a p2b_a vss 3f
cwlclk_d lclk_d vss 3f
cwp1r_n p1r_n vss 3f
.ends
