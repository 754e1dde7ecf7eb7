Logic notes
===========

Design failures
---------------

The first word-alignment logic waited for a pending drop to finish before it took a new ``slip``. A change between reads, for example from 10 to 3, then dropped the remaining 10 bits and another 9, 19 bits in all, and a whole word was lost. The gearbox now folds a change into the drop that is pending, modulo 16, so the boundary moves forward by the difference and never by more than 15 bits. The aligned case of ``test_gearbox_isolated_reads`` in ``tests/test_rtl.py`` sets a new ``slip`` before every read and covers it.

The logic bench's testbench appended every bit that each gearbox delivered to a string of its lane for the whole of every case, although only the isolated reads at the end of case ``train`` read the strings. Each append copied the whole string, so the cost grew with the square of the bits, and over a whole training it came to about half of the CPU time of case ``train``. The strings are now filled only during the isolated reads.

The first one-lane LMS bench trained a second channel with ``channel_reach`` at 2. The reach scales every sample of the pulse that lies more than half a UI after its peak, and on the typical tables that includes the tail of the main cursor, so the pulse's peak moved 17 samples later and a pre-cursor of 55 mV appeared. The ones at the error slicer then fell into two groups, the sign-sign LMS settled with tap one at 14 against 4.5 from the pulse response, and the threshold at 10 against 19. The reach is meant for channels beyond the taps' reach, so the bench takes its second channel from the measured one with a reflected copy of the pulse instead.

