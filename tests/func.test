# Liberty Boolean functions and when conditions (lib/lithe/func.tcl): the
# kit's strings parse to the expected trees, precedence and juxtaposition
# follow Liberty, unateness and sensitizing conditions of the lpflow cells
# come out as the kit states them, when/SDF text round-trips, and every
# numbered error 5201..5209 is raised where it should be.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::func

# The LITHE error number of script, or "ok: RESULT" when it does not fail.
proc errnum {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "LITHE"} { return [lindex $ec 1] }
        return "tcl: $msg"
    }
    return "ok: $msg"
}

# ---- the kit's function strings
set n 0
foreach {expr ast} {
    {(A&!SLEEP)}        {and {var A} {not {var SLEEP}}}
    {(!SLEEP&A)}        {and {not {var SLEEP}} {var A}}
    {(A) | (!SLEEP_B)}  {or {var A} {not {var SLEEP_B}}}
    {(!A)}              {not {var A}}
    {(A)}               {var A}
    {IQ}                {var IQ}
    {!(A&B)}            {not {and {var A} {var B}}}
    {A B'}              {and {var A} {not {var B}}}
    {0}                 {const 0}
    {(1)}               {const 1}
    {D[0] & x.y}        {and {var {D[0]}} {var x.y}}
} {
    test func-parse-[incr n] "parse $expr" -body {
        lithe::func::parse $expr
    } -result $ast
}

# ---- precedence: NOT > AND > XOR > OR
set n 0
foreach {expr ast} {
    {A|B&C}     {or {var A} {and {var B} {var C}}}
    {A&B|C}     {or {and {var A} {var B}} {var C}}
    {A^B|C}     {or {xor {var A} {var B}} {var C}}
    {A|B^C}     {or {var A} {xor {var B} {var C}}}
    {A^B&C}     {xor {var A} {and {var B} {var C}}}
    {!A B}      {and {not {var A}} {var B}}
    {A'}        {not {var A}}
    {!A'}       {not {not {var A}}}
    {(A|B)'}    {not {or {var A} {var B}}}
    {A+B*C}     {or {var A} {and {var B} {var C}}}
    {(A|B)&C}   {and {or {var A} {var B}} {var C}}
    {A|B|C}     {or {var A} {var B} {var C}}
} {
    test func-prec-[incr n] "precedence of $expr" -body {
        lithe::func::parse $expr
    } -result $ast
}

# ---- juxtaposition is AND, binding tighter than XOR and OR
set n 0
foreach {expr ast} {
    {A B}       {and {var A} {var B}}
    {A B C}     {and {var A} {var B} {var C}}
    {A B|C}     {or {and {var A} {var B}} {var C}}
    {A !B}      {and {var A} {not {var B}}}
    {A (B|C)}   {and {var A} {or {var B} {var C}}}
    {A B^C D}   {xor {and {var A} {var B}} {and {var C} {var D}}}
} {
    test func-juxt-[incr n] "juxtaposition $expr" -body {
        lithe::func::parse $expr
    } -result $ast
}

# ---- vars and eval
test func-vars-1 {vars in order of first appearance, each once} -body {
    lithe::func::vars [lithe::func::parse {(B&!A) | (A^C) | B}]
} -result {B A C}

test func-vars-2 {a constant has no variable} -body {
    lithe::func::vars [lithe::func::parse 1]
} -result {}

test func-eval-1 {truth table of (A&!SLEEP)} -body {
    set ast [lithe::func::parse {(A&!SLEEP)}]
    lmap a {{A 0 SLEEP 0} {A 0 SLEEP 1} {A 1 SLEEP 0} {A 1 SLEEP 1}} {lithe::func::eval $ast $a}
} -result {0 0 1 0}

test func-eval-2 {truth table of A^B^C (odd parity)} -body {
    set ast [lithe::func::parse {A^B^C}]
    lmap a [lithe::func::assignments {A B C}] {lithe::func::eval $ast $a}
} -result {0 1 1 0 1 0 0 1}

test func-eval-3 {truth table of (A) | (!SLEEP_B)} -body {
    set ast [lithe::func::parse {(A) | (!SLEEP_B)}]
    lmap a [lithe::func::assignments {A SLEEP_B}] {lithe::func::eval $ast $a}
} -result {1 0 1 1}

test func-eval-4 {constants} -body {
    list [lithe::func::eval [lithe::func::parse 0] {}] [lithe::func::eval [lithe::func::parse {1 1}] {}]
} -result {0 1}

# ---- sense of the six lpflow functions, XOR, and an unrelated pin
set n 0
foreach {func pin inputs sense} {
    {(A&!SLEEP)}        A       {A SLEEP}   positive_unate
    {(A&!SLEEP)}        SLEEP   {A SLEEP}   negative_unate
    {(!SLEEP&A)}        A       {A SLEEP}   positive_unate
    {(!SLEEP&A)}        SLEEP   {A SLEEP}   negative_unate
    {(A) | (!SLEEP_B)}  A       {A SLEEP_B} positive_unate
    {(A) | (!SLEEP_B)}  SLEEP_B {A SLEEP_B} negative_unate
    {(A)}               A       {A}         positive_unate
    {(!A)}              A       {A}         negative_unate
    {A^B}               A       {A B}       non_unate
    {A^B}               B       {A B}       non_unate
    {(A)}               B       {A B}       none
    {A|!A}              A       {A}         none
} {
    test func-sense-[incr n] "sense of $func in $pin" -body {
        lithe::func::sense $func $pin $inputs
    } -result $sense
}

# ---- sensitizing conditions
set n 0
foreach {func pin inputs conds} {
    {(A&!SLEEP)}        A       {A SLEEP}    {{SLEEP 0}}
    {(A&!SLEEP)}        SLEEP   {A SLEEP}    {{A 1}}
    {(A) | (!SLEEP_B)}  A       {A SLEEP_B}  {{SLEEP_B 1}}
    {(A) | (!SLEEP_B)}  SLEEP_B {A SLEEP_B}  {{A 0}}
    {A^B}               A       {A B}        {{B 0} {B 1}}
    {(A)}               B       {A B}        {}
    {A&B | C}           A       {C A B}      {{C 0 B 1}}
    {A^B}               A       {B A X}      {{B 0 X 0} {B 0 X 1} {B 1 X 0} {B 1 X 1}}
} {
    test func-sens-[incr n] "sensitizing $func for $pin over $inputs" -body {
        lithe::func::sensitizing $func $pin $inputs
    } -result $conds
}

# ---- sense_under
set n 0
foreach {func pin assignment sense} {
    {(A&!SLEEP)}        A       {SLEEP 0}    positive_unate
    {(A&!SLEEP)}        A       {SLEEP 1}    none
    {(A&!SLEEP)}        SLEEP   {A 1}        negative_unate
    {A^B}               A       {B 0}        positive_unate
    {A^B}               A       {B 1}        negative_unate
    {(A) | (!SLEEP_B)}  A       {SLEEP_B 0}  none
    {(A)}               A       {A 0 B 1}    positive_unate
} {
    test func-under-[incr n] "sense_under $func for $pin under $assignment" -body {
        lithe::func::sense_under $func $pin $assignment
    } -result $sense
}

test func-under-each {every sensitizing condition of A^B has a definite sense} -body {
    lmap a [lithe::func::sensitizing {A^B} A {A B}] {lithe::func::sense_under {A^B} A $a}
} -result {positive_unate negative_unate}

# ---- when conditions and SDF
set n 0
foreach {when d canon sdf} {
    {A&!SLEEP}       {A 1 SLEEP 0}      {A&!SLEEP}     {A == 1'b1 && SLEEP == 1'b0}
    {SLEEP_B}        {SLEEP_B 1}        {SLEEP_B}      {SLEEP_B == 1'b1}
    {!A & B}         {A 0 B 1}          {!A&B}         {A == 1'b0 && B == 1'b1}
    {A*!B}           {A 1 B 0}          {A&!B}         {A == 1'b1 && B == 1'b0}
    {A B' C}         {A 1 B 0 C 1}      {A&!B&C}       {A == 1'b1 && B == 1'b0 && C == 1'b1}
    {(A&B)&!C}       {A 1 B 1 C 0}      {A&B&!C}       {A == 1'b1 && B == 1'b1 && C == 1'b0}
    {A&A}            {A 1}              {A}            {A == 1'b1}
} {
    incr n
    test func-when-$n "when_parse $when" -body {
        lithe::func::when_parse $when
    } -result $d
    test func-when-$n.1 "when_string of $d" -body {
        lithe::func::when_string $d
    } -result $canon
    test func-when-$n.2 "sdf_cond of $d" -body {
        lithe::func::sdf_cond $d
    } -result $sdf
    test func-when-$n.3 "when_parse of when_string round-trips $d" -body {
        lithe::func::when_parse [lithe::func::when_string $d]
    } -result $d
}

test func-when-sens {the sensitizing conditions of (A&!SLEEP) as when and SDF text} -body {
    lmap a [lithe::func::sensitizing {(A&!SLEEP)} SLEEP {A SLEEP}] {
        list [lithe::func::when_string $a] [lithe::func::sdf_cond $a]
    }
} -result {{A {A == 1'b1}}}

# ---- every numbered error
set n 0
foreach {script num} {
    {lithe::func::parse {}}                          5201
    {lithe::func::parse {   }}                       5201
    {lithe::func::parse {A # B}}                     5202
    {lithe::func::parse {A & 2}}                     5202
    {lithe::func::parse {10}}                        5202
    {lithe::func::parse {(A&B}}                      5203
    {lithe::func::parse {A ((B)}}                    5203
    {lithe::func::parse {A)}}                        5204
    {lithe::func::parse {(A))}}                      5204
    {lithe::func::parse {A&}}                        5205
    {lithe::func::parse {|A}}                        5205
    {lithe::func::parse {A^^B}}                      5205
    {lithe::func::parse {()}}                        5205
    {lithe::func::parse {'A}}                        5205
    {lithe::func::eval {and {var A} {var B}} {A 1}}  5206
    {lithe::func::sense {A&B} A {A}}                 5207
    {lithe::func::sensitizing {A&B} A {A C}}         5207
    {lithe::func::sense_under {A&B} A {C 1}}         5207
    {lithe::func::when_parse {A|B}}                  5208
    {lithe::func::when_parse {1}}                    5208
    {lithe::func::when_parse {A^B}}                  5208
    {lithe::func::when_parse {!(A&B)}}               5208
    {lithe::func::when_parse {A&!A}}                 5209
    {lithe::func::when_parse {A B !A}}               5209
    {lithe::func::when_parse {A&(B}}                 5203
} {
    test func-err-[incr n] "error $num: $script" -body {
        errnum $script
    } -result $num
}

# The messages name the expression and the character position.
test func-err-msg-1 {a stray character: expression and position} -body {
    catch {lithe::func::parse {A # B}} msg
    set msg
} -result {Error 5202: "A # B": unexpected "#" at character 3.}

test func-err-msg-2 {a dangling operator: expression, operator and position} -body {
    catch {lithe::func::parse {A&}} msg
    set msg
} -result {Error 5205: "A&": operand missing after "&", found the end (character 3).}

test func-err-msg-3 {an unclosed parenthesis: expression and both positions} -body {
    catch {lithe::func::parse {(A&B}} msg
    set msg
} -result {Error 5203: "(A&B": "(" at character 1 is never closed: found the end (character 5).}

test func-err-msg-4 {an unmatched ")": expression and position} -body {
    catch {lithe::func::parse {(A))}} msg
    set msg
} -result {Error 5204: "(A))": ")" without a matching "(", ")" at character 4.}

test func-err-msg-5 {a when that is not a conjunction names the string} -body {
    catch {lithe::func::when_parse {A|B}} msg
    set msg
} -result {Error 5208: when "A|B" is not a conjunction of pins and negated pins.}

test func-err-msg-6 {a pin of both polarities names the string and the pin} -body {
    catch {lithe::func::when_parse {A&!A}} msg
    set msg
} -result {Error 5209: when "A&!A" asks for A both 1 and 0.}

# Each of 5201..5209 is raised at exactly one place in func.tcl.
test func-err-sites {one lithe_error call per number, 5201..5209} -body {
    set text [read_text [file join $::root lib lithe func.tcl]]
    lsort [regexp -all -inline {lithe_error 52\d\d} $text]
} -result [lmap i {1 2 3 4 5 6 7 8 9} {string cat "lithe_error 520" $i}]

cleanupTests
