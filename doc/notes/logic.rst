Logic notes
===========

Design failures
---------------

The first word-alignment logic waited for a pending drop to finish before it took a new ``slip``. A change between reads, for example from 10 to 3, then dropped the remaining 10 bits and another 9, 19 bits in all, and a whole word was lost. The gearbox now folds a change into the drop that is pending, modulo 16, so the boundary moves forward by the difference and never by more than 15 bits. The aligned case of ``test_gearbox_isolated_reads`` in ``tests/test_rtl.py`` sets a new ``slip`` before every read and covers it.

The logic bench's testbench appended every bit that each gearbox delivered to a string of its lane for the whole of every case, although only the isolated reads at the end of case ``train`` read the strings. Each append copied the whole string, so the cost grew with the square of the bits, and over a whole training it came to about half of the CPU time of case ``train``. The strings are now filled only during the isolated reads.

The first one-lane LMS bench trained a second channel with ``channel_reach`` at 2. The reach scales every sample of the pulse that lies more than half a UI after its peak, and on the typical tables that includes the tail of the main cursor, so the pulse's peak moved 17 samples later and a pre-cursor of 55 mV appeared. The ones at the error slicer then fell into two groups, the sign-sign LMS settled with tap one at 14 against 4.5 from the pulse response, and the threshold at 10 against 19. The reach is meant for channels beyond the taps' reach, so the bench takes its second channel from the measured one with a reflected copy of the pulse instead.


The logic bench's host reads counted a lane as good when its checker was locked with no error, and a host ``clear`` only zeroed the counters. A checker locked in the final count therefore stayed locked through reads that delivered nothing, and with the planted fault ``dram_no_words`` the testbench of commit 9f873c4 passed every host-read check. A ``clear`` now restarts the checkers, and a host read must also show its judged words (Training logic, section Closed-loop testbench). The same bench's case ``unreachable`` accepted any cause. It stretched lane 5 to ``channel_reach`` 12 and ended with cause 7 in the whole run of commit 0886a31 and with cause 8 on the committed typical parameters, where lane 5's tap one trained to 6 codes, because in this model no reach puts the first post-cursor beyond tap one's full scale. The case now weakens tap one and requires cause 6.
