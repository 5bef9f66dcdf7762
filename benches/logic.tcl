# Logic bench and reset test

source [file join [file dirname [info script]] lib logic.tcl]
source [file join [file dirname [info script]] lib figures.tcl]

logic::main {
    set folder [logic::setting SIGNOFF_DIR]
    set design [list \
        [file join $logic::root rtl haztrip_search.sv] \
        [file join $logic::root model haztrip_model.sv]]

    # Check the search around the model
    set vvp [logic::compile $folder haztrip_logic_tb [list [file join $logic::root benches haztrip_logic_tb.sv] {*}$design]]
    set failures [logic::failures [logic::simulate $vvp]]
    puts "logic: haztrip_logic_tb ended with $failures failures"

    # Watch the outputs through reset
    set vvp [logic::compile $folder haztrip_reset_tb [list [file join $logic::root benches haztrip_reset_tb.sv] {*}$design]]
    set unknown [logic::unknown_outputs [logic::simulate $vvp]]
    puts "logic: haztrip_reset_tb ended with $unknown unknown outputs"

    figures::print failures $failures 1.0 0
    figures::print unknown_outputs $unknown 1.0 0
}
