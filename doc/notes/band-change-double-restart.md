# Band change restarted the search twice

The first run of the shortened whole bench at tt (schematic) stopped in its post with "band 1 search still busy at 182.5 ns". The band 0 search had ended at 101.7 ns with code 8, as planned, but the band 1 search ended at 185.7 ns, one clock cycle later than the schedule allowed.

Cause. The bench changes band and bank together, each through a sg13g2_buf_1. The bank bit drives two bank switch gates, while the band bit drives the two 300 um band switches, about 1 pF, so the band edge crossed the engine's input threshold just after the clock edge that caught the bank bit. The engine saw two changes on consecutive edges and restarted twice, which it is built to do and which only repeats the first trial.

Fix. The bench keeps the slow band edge, because a user's driver can be as weak, and places the band 1 windows after the latest end that two restarts allow, one more cycle for a slower band edge included. The post now prints the end of each search (`search_end_band0_ns`, `search_end_band1_ns`). The band port's load belongs in the datasheet's port table.

The next run at ss_cold stopped the same way in band 0 ("band 0 search still busy at 103.5 ns"). Its first decision came at 58.0 ns, a cycle later than at tt, because the reset buffer runs from the ramping supply and its edge left the synchroniser on the next clock edge. The band 0 windows now start at 107 ns, after a search that ends a cycle late (105.8 ns at ss_cold), and the band 1 windows at 195 ns.
