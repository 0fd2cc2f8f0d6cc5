Second review of the plan: cases that held
==========================================

Cases from issue 4 ("Cases from a second review of the plan"), each read against the plan in
``../shared/architecture.md`` and the specification. The parts they bear on (the logic's lock
detector, band search and crossings, the ``iq`` bench, the I/Q monitor) are not built yet, so none
was simulated here; each rule below is the one the part will be built to, and each case stands on
``signoff/pending`` under a key of its own until the part and its test exist.

1. Lock detector blind to an early divider edge (held)
------------------------------------------------------
The plan counts a miss only when UP or DN is high at REF_DLY, 1.5 ns after REF. With FDIV early,
DN rises at FDIV and the PFD resets both about 0.3 ns after REF, so at REF_DLY both are low and the
cycle counts as clean; leads up to about 8.5 ns go unseen. A VCO railed 0.3 % fast then passes 128
clean cycles and raises LOCK off channel.

Rule for the lock detector: DN is also sampled about 1.5 ns after each FDIV edge, brought into the
REF domain through a listed crossing, and a high sample is a miss. Its RTL and model benches drive
both leading and lagging phase errors. Pending key: ``case-lockdet-early-fdiv``.

2. Signed I/Q error passes the 2.0 degree rows (held)
-----------------------------------------------------
The mean of rising- and falling-crossing errors is signed; the rows have only a maximum, so Q 4
degrees early reads -4 and passes, and the worst of the mismatch run is the most positive sample.

Rule for the ``iq`` bench: ``error_deg`` is the absolute value of the signed mean, per sample; the
signed value is kept under another name only for the comparison with the monitor. Its tcltest
tests include Q 4 degrees early, which must give 4, not -4. Pending key: ``case-iq-error-abs``.

3. Band search leaves the channel outside the window and verify passes it (held)
---------------------------------------------------------------------------------
A one-sided race picks the band whose centre lies below the channel, up to a full step away;
amplitude calibration then moves the VCO further, and the verify race asks the same one-sided
question, so it passes. The loop locks with VTUNE outside its window or rails, and LOL never fires.

Rule for the sequencer: the races are offset by half a band step so the search picks the nearest
band, and before LOCK rises TUNE_LO and TUNE_HI are read; if either is set, BAND steps toward the
rail and the loop closes again. (The loop bench already picks the band nearest the channel by its
measured centre frequency.) Pending key: ``case-band-nearest``.

4. Monitor counts too fast for the logic's clocks (held)
--------------------------------------------------------
CNT_I at 150..155 MHz has no domain in the logic and aliases when sampled at 100 MHz; on channel 11
receive a Q at a third of I aliases to within one count of I and is reported valid.

Rule for the monitor and the logic: I and Q are divided by 64 (at most 38.8 MHz), synchronised into
REF, their edges counted there, and both lines are in the crossing list. The garbled case at channel
11 is tested through the RTL. Pending key: ``case-monitor-div64``.
