* a stand-in of the kit's cornerHBT.lib, written here for tests/test_review_mismatch.py
.LIB hbt_wcs
.param vbic_cje=1.1
.include hbt_mod.lib
.ENDL hbt_wcs

.LIB hbt_wcs_mismatch
.param vbic_cje=1.1
.include hbt_mod_mismatch.lib
.ENDL hbt_wcs_mismatch
