# The run record write_liberty writes beside the libraries (manifest.dict:
# kit, models, netlists, simulator options, recipe, the libraries and
# their conditions, the decks behind every table): all the verifier takes
# from the run besides the libraries themselves, read and validated by
# lithe::record.
package provide lithe_verify::manifest 0.1
package require lithe::record

namespace eval lithe_verify::manifest {}

proc lithe_verify::manifest::read {dir {who verify}} {
    return [lithe::record::read $dir $who]
}

# The decks' .option line from the record's simulator options.
proc lithe_verify::manifest::option_line {options} {
    return [lithe::record::option_line $options]
}
