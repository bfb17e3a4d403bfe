# Manual boost written to the wrong register

The first manual-mode case failed every check on synthetic tables, with the boost at 0 throughout manual mode and MANUAL_BOOST reading 0. The case had named its boost value `kManualBoost`, the same name as the register address in the model's `Register` enum, so the local constant hid the address. The write went to address 27, which the 4-bit bus turned into QUALIFIED_LONG, a read-only register. The value is now `kForcedBoost`, and the case also checks that MANUAL_BOOST and MANUAL_CODE read back what was written.
