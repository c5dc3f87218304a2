couvra comparator decision time at 1 mV overdrive

.include comparator_time.spi
.end
