Cutlo pump measurement, missing stand-in
* ------------------------------------------------------------------------
* pump_missing.sp   Includes a stand-in that does not exist
* ------------------------------------------------------------------------

.param i_up=80u i_dn=120u
.include pump_absent.cir
.end
