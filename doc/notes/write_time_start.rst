Write time measured from a slow wordline
========================================

The write_time bench took the write as starting when WWL crossed mid-supply. With a planted
slip that slowed WWL's rise, the PMOS (opened by the fast WWLB) had already moved the node
past 90% before WWL reached 50%, so the bench printed negative write times, and where WWL
never reached 50% within the high half it printed nothing and the run was void.

The write now starts at whichever wordline crosses mid-supply first, and a wordline or node
that never crosses keeps a preset value, so a write that does not finish shows as the run's
length and fails the 5 ns limit. Those measures are listed as may_fail in the macro's
configuration. The planted slip (a 0.15 um pull-up entered as 3 um in the WWL driver) now
reads 5.3 to 14.6 ns over the five corners.

The WBL driver's earlier fault moved to the column's configuration, because the drawn driver
no longer follows its schematic in the macro's benches, and LVS catches it there.
