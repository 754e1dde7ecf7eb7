Logic notes
===========

Design failures
---------------

The first word-alignment logic waited for a pending drop to finish before it took a new ``slip``. A change between reads, for example from 10 to 3, then dropped the remaining 10 bits and another 9, 19 bits in all, and a whole word was lost. The gearbox now folds a change into the drop that is pending, modulo 16, so the boundary moves forward by the difference and never by more than 15 bits. The aligned case of ``test_gearbox_isolated_reads`` in ``tests/test_rtl.py`` sets a new ``slip`` before every read and covers it.

The logic bench's testbench appended every bit that each gearbox delivered to a string of its lane for the whole of every case, although only the isolated reads at the end of case ``train`` read the strings. Each append copied the whole string, so the cost grew with the square of the bits, and over a whole training it came to about half of the CPU time of case ``train``. The strings are now filled only during the isolated reads.

The first one-lane LMS bench trained a second channel with ``channel_reach`` at 2. The reach scales every sample of the pulse that lies more than half a UI after its peak, and on the typical tables that includes the tail of the main cursor, so the pulse's peak moved 17 samples later and a pre-cursor of 55 mV appeared. The ones at the error slicer then fell into two groups, the sign-sign LMS settled with tap one at 14 against 4.5 from the pulse response, and the threshold at 10 against 19. The reach is meant for channels beyond the taps' reach, so the bench takes its second channel from the measured one with a reflected copy of the pulse instead.

The logic bench's host reads counted a lane as good when its checker was locked with no error, and a host ``clear`` only zeroed the counters. A checker locked in the final count therefore stayed locked through reads that delivered nothing, and with the planted fault ``dram_no_words`` the testbench of commit 9f873c4 passed every host-read check. A ``clear`` now restarts the checkers, and a host read must also show its judged words (Training logic, section Closed-loop testbench). The same bench's case ``unreachable`` accepted any cause. It stretched lane 5 to ``channel_reach`` 12 and ended with cause 7 in the whole run of commit 0886a31 and with cause 8 on the committed typical parameters, where lane 5's tap one trained to 6 codes, because in this model no reach puts the first post-cursor beyond tap one's full scale. The case now weakens tap one and requires cause 6.

The fine step of commit 9f873c4 kept, for each phase of each bit, the passing window in code nearest its anchor and needed that window whole inside the line. On the stand-in of ``tests/rtl/tb_read_training.sv`` it trained at 3 of 8 DQ-to-DQS phases and ended with cause 8 at the others, where an eye of some bit crossed an end of the line (design review T1). The step now folds every passing code onto a circle one UI round, in UI/1024 from the bit weights in the registers, and takes the window as the circle less its largest empty gap (Training logic, section Fine strobe).

The first version of the folded step failed the stand-in's phases 4, 5 and 6 with cause 8. It took each bit's distance round the circle from the earliest bit as ``18'(centre - earliest)``, and the size cast widened both ten-bit centres before the subtraction, so a distance across the wrap came out near -1000 units instead of near +24, and the deskew search failed its rounding check. The distance is now taken into a ten-bit variable first, which wraps it, and the same was done for the spread of each candidate earliest bit.

The first case for a byte spread beyond the deskew (T2) spread the lanes over 1.2 times the deskew's full range, about 100 ps. On the stand-in it ended with cause 7, because no strobe code let every bit decode the alignment read, so the fine step never saw the spread. The case now shortens the deskew, on the stand-in to 0.6 ps a code and on the model to 40 % of its table, and spreads the lanes over 1.2 times that range, about 41 ps, which every bit decodes at the coarse strobe.
