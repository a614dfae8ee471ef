# Bias block: failures met and fixed

**Standard-Vt PMOS mirror out of headroom.** The first cut used pfet_01v8 with l = 4 um in the reference. At 5 uA its VSG was 1.3 V, vp sat at 0.5 V and xm2 had only 0.37 V across it at tt, which would be triode at ss_cold and 1.7 V. The PMOS devices are now pfet_01v8_lvt (VSG 0.79 V at tt). Seen in the first startup run at tt.

**Divider tap one unit off.** The first divider had two units above the tap and five below, which gives 5/7 of VCM (0.643 V). It is now one above and six below (0.771 V). Seen in the first startup run at tt.

**Start-up leg drew 1.1 uA.** With its gate on vss the pull-up of the sense node conducted 1.1 uA for as long as the chip is on. With the gate on vn it idles at 0.12 uA at tt and still pulls st high while vn is at vss. Seen with an ammeter in a scratch copy of the startup deck.

**VCMI slow to recover from kicks.** A 5T OTA (8 uA tail) in unity gain on 20 pF let a 3 pF x 45 mV kick decay with a time constant of about 200 ns, and the OTA's 80 uS could not be raised without spending the block's current budget. A class-AB follower with 5 uA idle now drives vcmi, and the kick is back within 1 mV after 100 ns (startup testbench, kick figures).

**OTA loop rang after each kick.** With the OTA regulating vcmi itself, it moved the follower's gates during the kick and vcmi undershot by 4 mV about 150 ns later. The OTA now regulates a quarter-size replica of the follower, which the kicks do not reach, and the undershoot is gone.

**Offset from string current mismatch.** The OTA has to supply any difference between the current into and out of the level-shift string, which costs that difference over its gm (55 uS) in offset. With the string sources taken straight from vp and vn, one of them was in triode and vcmi sat 12 mV high. Each string source now copies a wide diode of its own type at the same drain voltage, which brought the offset to about 1 mV at tt with the 5 uA reference. Feeding these diodes through narrower mirror devices brought back 5 mV, so they stay at 2.5 uA from full-size copies of xm1 and xm3. With the reference at 2.5 uA a branch the offset is 6 mV at tt and 2 to 11 mV over the corners, well inside the window.

**Low-power switch in the drain with no drive.** The first low-power cut split each output into two 16 um halves and put a standard-Vt PMOS (w = 4 um, l = 0.5 um) in series with the drain of one half. The switch's source sat near 1.2 V with its body at vdd, so it was barely on and dropped 0.36 V at tt, and the normal-mode currents fell by 0.8% at tt. Seen in the startup testbench at tt. The switch was moved to the gates, and then replaced as below.

**Halves of the output devices copy xm3 differently.** With both 16 um halves on vp and no switch at all, the model gave 0.26% less current than the single 32 um device at tt, 0.48% at ss_hot and 0.68% at ss_cold. The outputs are now whole, and low power moves their common gate to a 5 uA diode copy of xmo1 instead. The normal mode is then within 0.01% of the block without the modes at every corner.

**LVT switch leaking into vp.** A single LVT switch from vq to vo, off in the normal mode with vq idling near vdd, leaked about 0.1 uA through vo into vp at ff_hot and cut every current by 3.1%. A standard-Vt switch in its place did not pass vq at ss_cold (1.1 uA in low power instead of 3.6 uA). It is now a T switch of two LVT devices whose middle is held at vss in the normal mode.

**Source switch of the low-power diode.** Cutting the xmq branch with a PMOS in its source dropped 2.7 mV at 5 uA, which raised the low-power currents by 7% at tt, because the outputs copy xmq's VSG and not its current. The branch is now cut at its NMOS side (xmqs), where a drop does not matter.
