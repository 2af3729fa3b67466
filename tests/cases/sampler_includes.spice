* cells of a bench, one include a line
.include "sampler_hierarchy.sp"
.INCLUDE sampler_nofin_free.sp
