Himtrim gate-oxide stress over one frame
* One tone period per frame, so each sampler tracks at a different point of the swing
.param tone_hz=133.333333e6
.include benches/front_end_harness.spice

* Record every node of the frame after settling
.save all
.options klu
.control
set filetype=binary
tran 5p 20n 12.4n 10p uic
listing expand > listing.txt
write oxide.raw

* Report the time points, iterations and CPU time for the CI budget
rusage tranpoints traniter
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
