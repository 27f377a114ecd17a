* hasquad tuning range at the band edges
* ==============================================================================
* tuning.sp   Lowest and highest fundamental at the band edges
* ==============================================================================

.include benches/include/tuning.inc

.end
