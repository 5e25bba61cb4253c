# mux_pdrv: predriver Vce while the bias falls and recovers

The driver bench runs its case with seven pre and seven post units on into idle. `pd` rises through 1 kΩ at 8.5 ns, stays high for 10 ns and falls at 18.5 ns, and the bench's pattern keeps running throughout. At the fast corner the pre tap's predriver (Q9 of `xpre`) then reaches a Vce of 1.355 V at 27.04 ns, 8.5 ns after `pd` falls. That is a stress of 0.968, over the design's target of 0.95 but under the 1.4 V rating. Entering idle gives 0.962 (the same device at 1.346 V, 1.35 ns after `pd` rises), and the same case before `pd` rises gives 0.942 (1.318 V at 3.03 ns). Without idle the bench's worst at the fast corner was already 0.955, the same device at 1.338 V in the case with 14 post units, so the target was missed there before and idle adds 17 mV.

The predriver's shift below VCC comes from its own bias current through R3, so it shrinks while the data groups' bias is partly down, and the pattern still switches the pair at those currents. At the worst point `nb_mux` was 0.32 V against 0.42 V in operation, and the driver drew 2.9 mA against 17.4 mA. The off side of the predriver sat at VCC − 0.31 V, where it is about 0.54 V below VCC in operation, while its tail was at 0.96 V. The driver's current starts to come back 7.5 to 8 ns after `pd` falls and reaches 90 % of its running value 17.5 to 19 ns after it at typical and fast (82 % at the end of the slow run), so the pattern meets every level in between. The lane through idle (`make lane-idle`) found the same device at its worst, 1.396 V at the fast corner, 12.7 ns after the wake.

The device is in the predriver, so the cascode on the driver's output pairs alone would not move this figure.

| Corner | Stress without idle | Stress, whole bench | Worst device | Stress from the rise of `pd` | Worst device from the rise of `pd` |
| --- | --- | --- | --- | --- | --- |
| typical | 0.916 | 0.942 | `xpre.xq9` 1.319 V at 27.96 ns | 0.942 | the same |
| slow | 0.887 | 0.887 | `xdrv.xq1` 1.242 V at 0.94 ns, FFE off | 0.860 | `xpre.xq7` 1.204 V at 8.54 ns |
| fast | 0.955 | 0.968 | `xpre.xq9` 1.355 V at 27.04 ns | 0.968 | the same |

The figures come from the driver bench with the final mux and predriver extracted and the bias, driver and pads as schematics.

## With the driver's cascodes

The first cascoded design raised the shift with R3 alone and removed R6, which saved about 1 mA a predriver. Through the wake the shift then fell with the bias current to almost nothing while the pair already switched, and the driver bench found Q9 and Q10 of the post tap's predriver at 1.449 V at typical and 1.505 V at fast, 7 to 7.5 ns after `pd` falls. R6 was put back (1.8 kΩ to vss, 0.97 mA that no bias current sets) and R3 set to 222 Ω, so the shift is about 0.75 V in operation and keeps a floor of about 0.2 V, against 0.15 V with the old 158 Ω. The driver bench then gave a stress of 0.872 at typical (Q9 of `xpre`, 1.221 V at 27.2 ns) and 0.899 at fast, where the largest device is now M8 of the bias block (1.348 V drain to source at 18.68 ns, as `pd` falls), both within the design's 0.95.
