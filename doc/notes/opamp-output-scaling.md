# Output current doubled by a half-width output stage

The first half-width trial scaled M7, M8, their replicas and the stack diodes M15 and M18, but not M20 and M21, which mirror M15. At the fast corner and tracking bias the output current rose from 2.2 to 3.7 mA per device and the floating sink drew 100 uA more than the sources supplied. That trial's ripple was therefore too good. M20 and M21 now scale with M15, which keeps the quiescent output current at 1.1 mA per device at the typical corner.
