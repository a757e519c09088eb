* Trim inputs of the untrimmed part: TRIM_TC at 32, TRIM_LO and TRIM_HI at
* 16, UNITY low. Each is tied through 1 kOhm to the bench's supply or ground,
* so the high bits follow the supply ramp.
rtie_unity unity 0 1k
rtie_tc0 tc0 0 1k
rtie_tc1 tc1 0 1k
rtie_tc2 tc2 0 1k
rtie_tc3 tc3 0 1k
rtie_tc4 tc4 0 1k
rtie_tc5 tc5 vdd 1k
rtie_lo0 lo0 0 1k
rtie_lo1 lo1 0 1k
rtie_lo2 lo2 0 1k
rtie_lo3 lo3 0 1k
rtie_lo4 lo4 vdd 1k
rtie_hi0 hi0 0 1k
rtie_hi1 hi1 0 1k
rtie_hi2 hi2 0 1k
rtie_hi3 hi3 0 1k
rtie_hi4 hi4 vdd 1k
