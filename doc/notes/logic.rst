Logic notes
===========

Design failures
---------------

The first word-alignment logic waited for a pending drop to finish before it took a new ``slip``. A change between reads, for example from 10 to 3, then dropped the remaining 10 bits and another 9, 19 bits in all, and a whole word was lost. The gearbox now folds a change into the drop that is pending, modulo 16, so the boundary moves forward by the difference and never by more than 15 bits. The aligned case of ``test_gearbox_isolated_reads`` in ``tests/test_rtl.py`` sets a new ``slip`` before every read and covers it.
