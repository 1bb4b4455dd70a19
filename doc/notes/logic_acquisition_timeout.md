# Acquisition time-out

## 1. Finding

The design review found that the acquisition time-out counted 17 lock windows after the release of the loop, where the plan gives 16. The logic bench's case acquisition_timeout measures it with an oscillator that cannot reach the target. It counts the windows whose count the lock detector returns between the release and the restart, and the time from release to restart in windows of 128 reference cycles.

## 2. Result

The sequencer restarts at the 16th returned window, 16.1 windows after the release, both on the logic before the changes of DR-32 to DR-35 and after them (logic bench, Icarus). The lock detector opens its first window one logic cycle after the release and returns each count 6 logic cycles after the window closes, so by the restart the 17th window has been open for 8 logic cycles. The 17 of the review is taken to be that open window, since no count of it reaches the sequencer. The count was therefore left at 16, and the case now holds it: exactly 16 windows returned, no lock, and the restart between 16 and 17 windows after the release.
