Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it at the worst corner and reported
only faults they could show. The table keeps each failing case, its severity, the fix and the test or
run that covers it. A second reading of the plan added cases R1 to R4.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - An NMOS quad on the substrate passes 1/alpha through each follower, so Gm1 = 0.70/R1 and
       V_FS = 1.14 V; the density at +0.25 FS reads 0.586.
     - high
     - PMOS quad, each device in its own n-well with bulk to source.
     - int1_dc (gm1_r1), mod_dc
   * - A2
     - A static DAC on open-loop integrators rails both of them in the noise deck, and .noise divides
       by a collapsed gain.
     - medium
     - 1 MH inductors hold the DC; D held high.
     - noise (dc1_mv, dc2_mv, gain1_100k_db)
   * - A3
     - A floating C1 sees half the differential current, so sized as Gm1/C1 the loop is 2x slow and
       out of the trim's reach.
     - high
     - w1 = Gm1/(2 C1), w2 = Gm2/(2 C2); each CM loop compensated on its own node.
     - int1_ac (fu1_mhz), cmfb1_stb, cmfb2_stb
   * - A4
     - Loads carrying the DAC's common-mode current add 31 uV of noise.
     - medium
     - DAC tails on the rail opposite the quad's degeneration.
     - noise (contributions)
   * - A5
     - The quad's output sign is the reverse of a plain pair's; wired alike, the loop reads 0.375 or
       latches.
     - high
     - One polarity convention: OUTP rises with INP, D = 1 sinks from OUTP.
     - int1_dc (gm1_sign), int2_dc (gm2_sign), mod_dc
   * - B1
     - Same cause as A1: f_u1 31 % low, beyond the trim's reach.
     - high
     - As A1 and A3.
     - int1_ac, trim_ugf (not built yet)
   * - B2
     - StrongARM metastability moves the NRZ edge by tau ln(1/v2) and caps SNR near 50 dB.
     - high
     - Retiming D latch transparent while CLK is low; Rz compensates the fixed delay.
     - comp_edge (edge_spread_ps)
   * - B3
     - A tail-less quad at one fixed input CM is nearly off at ss_cold and saturates its loads at
       ss_hot.
     - high
     - A replica half quad makes VCMI; every source rides on it.
     - int1_dc (iq_ua, vcmi_v) at every corner
   * - B4
     - The bitstream carries w1 Ts V_FS/V_FS2 and the loop delay, not w1 alone.
     - medium
     - Fixed delay, Gm1 R1 = 1, V_FS2 = I_T2/Gm2, NTF family frozen at typical values.
     - trim_ugf and procedure tests (not built yet)
   * - B5
     - The procedure calls an end code trimmed on a part out of range.
     - medium
     - A clear error beyond 3 % or when every code is refused.
     - procedure tests (not built yet)
   * - C1
     - R1, DAC and load noise reach 53 to 75 uV.
     - high
     - R1 about 10 kOhm, degenerated DAC tail, DAC on the opposite rail.
     - noise
   * - C2
     - NTF (1 - z^-1)^2 at OSR 32 gives 54.5 dB SQNR, below the 55 dB row.
     - high
     - Resonator Gm_r from v2 into C1.
     - model tests (not built yet)
   * - C3
     - Trim fit scatter and delay error read as 8 to 11 % in a.
     - medium
     - One shared delay, a tied across codes, 2^16 bits a capture.
     - procedure tests (not built yet)
   * - C4
     - The density budget left out load mismatch and the Gm1 R1 deficit.
     - medium
     - Loads of 300 um2 or degenerated; Gm1 R1 = 1.
     - density_mismatch
   * - C5
     - CI time exceeded 200 core-minutes.
     - medium
     - mod_dc from a preset operating point; faults on short benches.
     - README results (wall time of the run)
