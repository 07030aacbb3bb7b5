# A stand-in for the project's retarget rule, for the benchmark's tests.
# The intermediate step counts its runs, so a test sees what make rebuilt, and
# its files are kept, as the project keeps everything under build/.
.SECONDARY:

build/source/%.txt: src/%.txt
	@mkdir -p $(@D)
	cp $< $@
	echo $* >> build/source.count

build/mag/sc16/%.mag: build/source/%.txt tool.sh
	@mkdir -p $(@D)
	sh tool.sh $< $@
