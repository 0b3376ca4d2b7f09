# DCO hold against the last stage

With `dco_en` low, the first hold switches (16 fins of lvt at 20 nm on ph0 and ph4) lost to the drivers of
stage 4, which fight the held state because the ring has an odd number of inversions around it. The
operating point settled with ph0 at 0.30 V and ph4 at 0.21 V, and took about 900 Newton iterations to
find. The hold switches are now 32-fin slvt at 20 nm, which hold ph0 near 0.1 V and ph4 near 0.5 V in the
typical operating point. Every ring node carries an identical pair, idle on the six others, so that the
hold adds the same drain load to all eight phases.
