# Attempts: a planted circuit fault for ref_spur (spur-fault)

A slip that turns ref_spur (at most -40 dBc, every corner) from met to failing while the spur bench still
finds lock. A slip that stops lock ends the bench with no figure: an error in signoff, not a catch.
Clean, the bench read -115.4 / -125.0 / -110.2 dBc on the trees these attempts used (d81d4d3; now -119.3 /
-119.3 / -115.1 in the adf7286 CI run). -40 dBc needs about 39 mV of ripple at 100 MHz on VTUNE at tt.
Runs: `signoff sim signoff/katydid.toml spur --corner C` in a patched copy of the named commit.

## The bound (hand calculation, not a run)
A locked pump's strongest ripple is a steady leak balanced by a pulse at the edge; the lock test (|DIV - REF|
under 1 ns) bounds the leak to about a tenth of Icp: at most -64.7 / -70.4 / -58.5 dBc through the drawn
filter (+-Icp square wave, which no lock makes: -48.6 / -54.3 / -42.4). A filter label slip that keeps the
loop stable raises the transimpedance at 100 MHz at most about ten times (C1 across R3: 977 against 103 ohm
at tt): about 20 dB.

## 1. PARK and PARKB swapped at the window block
A leak of (VDD/2 - VTUNE) / 5 kohm, 39 uA at tt. tt and ss_hot: "no lock" (|DIV - REF| 2.130 and 2.216 ns);
ff_cold: -60.98 dBc, met. Not a fault (it was a `[[fault]]` from 6047ebf to b325455).

## 2. C1's lower plate on VTUNE (the strongest filter slip), d81d4d3
Locked as clean; VTUNE at 100 MHz 60.1 against 6.6 uV: -96.271 dBc at tt, met by 56 dB.

## 3. RD3's lower end on CPOUT (the strongest pump leak that keeps lock), d81d4d3
A leak of (VDD - VTUNE) / 140 kohm, 7 % of Icp: divider 0.57 ns ahead at tt; -68.633 dBc at tt, -64.509 at
ff_cold, met by 29 and 25 dB, within 1 dB of the hand figures.

Screened at tt (debug): four other slips, the worst -49.0 dBc (attempts 2 and 3 together).

## Analysis
No single slip that leaves the loop locked takes ref_spur over -40 dBc: -40 dBc at tt through the drawn
filter needs about 190 uA of leak, more than Icp. The circuit fault is lo_buf's Q pair crossed, on
iq_error_corners (`signoff/katydid.toml`).
