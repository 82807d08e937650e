# fe_hd3, attempt 1: cascode and level-shift sizing

The front end compresses at full scale when hot because the input common mode equals the output common mode. Above the positive full-scale peak the input device and its PMOS cascode share VSG(input) less 0.2 V, about 0.23 V at ff and 70 C, and each needs about 4 UT (0.12 V) to stay saturated. This attempt tried to give the input device more of that room by changing the cascode side of the telescopic OTA.

## What was changed

- The PMOS cascodes XM3 and XM4 (80/2 in the design) were swept in width and length up to 160/8.
- The level-shift device XMLS, which sets the cascode gate below the tail node (2/3 in the design), was swept from 1 to 10 um.
- The tail XMT was resized with them.

## Runs and figures

frontend_gain was run at the twelve supply and temperature points of each corner (0 and 70 C, 1.62 and 1.98 V) on the schematic front end, with sweeps of the sizes outside CI. The attempt was recorded in doc/failures.md with commit b6dad8d.

| Front end | hd3_db at ff, 70 C, 1.62 V | Limit |
|---|---|---|
| design (cascode 80/2, XMLS 2/3), schematic | -30.1 dB | -50 dB |
| any cascode, XMLS and tail size tried, schematic | no point below -40 dB | -50 dB |

The sizes move the split of the room between the two devices, but not its sum, so the worst point stays at least 10 dB short of the row. The design kept its sizes. On the extracted front end the same point reads -33.7 dB (CI f249d79 and every CI since).
