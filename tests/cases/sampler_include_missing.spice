* cells of a bench, one of them absent
.include "sampler_hierarchy.sp"
.include "sampler_absent.sp"
