# Liberty Boolean functions: the `function` of an output pin and the `when`
# condition of an arc, as the kit writes them ("(A&!SLEEP)", "(A) | (!SLEEP_B)",
# "A B'").  A small recursive-descent parser turns the text into an AST (a
# nested list); the rest works on the AST by plain enumeration, which is
# exact and cheap for the handful of inputs a standard cell has.
#
# AST nodes: {const 0|1} {var NAME} {not X} {and X Y ...} {or X Y ...}
# {xor X Y ...}.  Liberty precedence, high to low: NOT (prefix ! or
# postfix '), AND (& * or juxtaposition), XOR (^), OR (| +).
#
# Errors 5201..5209, each raised at one place:
#   5201 empty expression            5206 eval: variable not assigned
#   5202 stray character             5207 function variable outside PIN+INPUTS
#   5203 "(" never closed            5208 when: not a conjunction of literals
#   5204 ")" without "("             5209 when: a pin with both polarities
#   5205 operand missing (dangling operator)
# Parse errors name the expression and a 1-based character position.
package provide lithe::func 0.1
package require lithe::cmdargs

namespace eval lithe::func {
    namespace import ::lithe::cmdargs::lithe_error
    # Single-character tokens and their kinds.
    variable ops {! not ' post & and * and | or + or ^ xor ( lp ) rp}
}

# ---- tokens: a list of {kind text pos}, ending with {end "" len+1}

proc lithe::func::tokens {expr} {
    variable ops
    set toks {}
    set n [string length $expr]
    for {set i 0} {$i < $n} {} {
        set c [string index $expr $i]
        if {[string is space $c]} {
            incr i
        } elseif {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_.\[\]]*} $expr word]} {
            lappend toks [list name $word [expr {$i + 1}]]
            incr i [string length $word]
        } elseif {[regexp -start $i {\A[01](?![A-Za-z0-9_.\[\]])} $expr word]} {
            lappend toks [list const $word [expr {$i + 1}]]
            incr i
        } elseif {[dict exists $ops $c]} {
            lappend toks [list [dict get $ops $c] $c [expr {$i + 1}]]
            incr i
        } else {
            # Show a whole bad word ("10", "2A"), else the one character.
            regexp -start $i {\A[0-9A-Za-z_.\[\]]+|\A.} $expr bad
            lithe_error 5202 "\"$expr\": unexpected \"$bad\" at character [expr {$i + 1}]."
        }
    }
    lappend toks [list end "" [expr {$n + 1}]]
    return $toks
}

# ---- parser.  State s is a dict {expr toks i}; every level upvars it.

proc lithe::func::tok {sv} {
    upvar 1 $sv s
    return [lindex [dict get $s toks] [dict get $s i]]
}
proc lithe::func::kind {sv} {
    upvar 1 $sv s
    return [lindex [tok s] 0]
}
proc lithe::func::advance {sv} {
    upvar 1 $sv s
    dict incr s i
}
proc lithe::func::where {t} {
    lassign $t k text pos
    if {$k eq "end"} { return "the end (character $pos)" }
    return "\"$text\" at character $pos"
}

proc lithe::func::parse {expr} {
    set s [dict create expr $expr toks [tokens $expr] i 0]
    if {[kind s] eq "end"} {
        lithe_error 5201 "empty Boolean expression \"$expr\"."
    }
    set ast [parse_or s]
    # The levels below stop only at ")" or the end, so a leftover is a ")".
    if {[kind s] ne "end"} {
        lithe_error 5204 "\"$expr\": \")\" without a matching \"(\", [where [tok s]]."
    }
    return $ast
}

proc lithe::func::parse_or {sv} {
    upvar 1 $sv s
    return [nary s or parse_xor]
}
proc lithe::func::parse_xor {sv} {
    upvar 1 $sv s
    return [nary s xor parse_and]
}
proc lithe::func::parse_and {sv} {
    upvar 1 $sv s
    return [nary s and parse_unary]
}

# A chain "x op x op x" as one n-ary node (a single x is returned as is).
# For AND an operand that simply follows another is juxtaposition: "A B".
proc lithe::func::nary {sv op sub} {
    upvar 1 $sv s
    set terms [list [$sub s]]
    while 1 {
        set k [kind s]
        if {$k eq $op} {
            advance s
        } elseif {!($op eq "and" && $k in {name const not lp})} {
            break
        }
        lappend terms [$sub s]
    }
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    return [list $op {*}$terms]
}

# Prefix ! applies to everything after it at this level ("!A'" is not not A);
# postfix ' to the primary it follows, any number of times.
proc lithe::func::parse_unary {sv} {
    upvar 1 $sv s
    if {[kind s] eq "not"} {
        advance s
        return [list not [parse_unary s]]
    }
    set x [primary s]
    while {[kind s] eq "post"} {
        advance s
        set x [list not $x]
    }
    return $x
}

proc lithe::func::primary {sv} {
    upvar 1 $sv s
    set t [tok s]
    lassign $t k text pos
    switch -- $k {
        name  { advance s; return [list var $text] }
        const { advance s; return [list const $text] }
        lp {
            advance s
            set x [parse_or s]
            # Inside, parse_or stops only at ")" or the end.
            if {[kind s] ne "rp"} {
                lithe_error 5203 "\"[dict get $s expr]\": \"(\" at character $pos is never closed: found [where [tok s]]."
            }
            advance s
            return $x
        }
    }
    set i [dict get $s i]
    set after [expr {$i > 0 ? " after \"[lindex [dict get $s toks] $i-1 1]\"" : ""}]
    lithe_error 5205 "\"[dict get $s expr]\": operand missing$after, found [where $t]."
}

# ---- evaluation

proc lithe::func::vars {ast} {
    set out {}
    collect_vars $ast out
    return $out
}
proc lithe::func::collect_vars {ast ov} {
    upvar 1 $ov out
    switch -- [lindex $ast 0] {
        const {}
        var {
            if {[lindex $ast 1] ni $out} { lappend out [lindex $ast 1] }
        }
        default {
            foreach x [lrange $ast 1 end] { collect_vars $x out }
        }
    }
}

proc lithe::func::eval {ast assignment} {
    set args [lrange $ast 1 end]
    switch -- [lindex $ast 0] {
        const { return [lindex $args 0] }
        var {
            set v [lindex $args 0]
            if {![dict exists $assignment $v]} {
                lithe_error 5206 "variable $v has no value in the assignment {$assignment}."
            }
            return [expr {[dict get $assignment $v] ? 1 : 0}]
        }
        not { return [expr {![eval [lindex $args 0] $assignment]}] }
        and {
            foreach x $args { if {![eval $x $assignment]} { return 0 } }
            return 1
        }
        or {
            foreach x $args { if {[eval $x $assignment]} { return 1 } }
            return 0
        }
        xor {
            set r 0
            foreach x $args { set r [expr {$r ^ [eval $x $assignment]}] }
            return $r
        }
    }
    # Not user input: a caller built a bad tree.
    error "lithe::func::eval: not a function AST: $ast"
}

# ---- unateness

# The AST of func, after checking that each variable is pin or in names.
proc lithe::func::checked {func pin names} {
    set ast [parse $func]
    foreach v [vars $ast] {
        if {$v ne $pin && $v ni $names} {
            lithe_error 5207 "function \"$func\" uses $v, which is neither the pin $pin nor among {$names}."
        }
    }
    return $ast
}

# Every assignment of names, binary counting with the first name most
# significant, 0 before 1.
proc lithe::func::assignments {names} {
    set n [llength $names]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set a {}
        set k [expr {$n - 1}]
        foreach name $names {
            dict set a $name [expr {($i >> $k) & 1}]
            incr k -1
        }
        lappend out $a
    }
    return $out
}

# The inputs other than pin, in order, each once.
proc lithe::func::others {pin inputs} {
    set out {}
    foreach x $inputs {
        if {$x ne $pin && $x ni $out} { lappend out $x }
    }
    return $out
}

# f(pin=1) - f(pin=0) as -1, 0 or 1 under assignment a of the others.
proc lithe::func::step {ast pin a} {
    return [expr {[eval $ast [dict replace $a $pin 1]] - [eval $ast [dict replace $a $pin 0]]}]
}

proc lithe::func::sense {func pin inputs} {
    set others [others $pin $inputs]
    set ast [checked $func $pin $others]
    set seen {}
    foreach a [assignments $others] {
        dict set seen [step $ast $pin $a] 1
    }
    set up [dict exists $seen 1]
    set down [dict exists $seen -1]
    if {$up && $down} { return non_unate }
    if {$up} { return positive_unate }
    if {$down} { return negative_unate }
    return none
}

proc lithe::func::sensitizing {func pin inputs} {
    set others [others $pin $inputs]
    set ast [checked $func $pin $others]
    set out {}
    foreach a [assignments $others] {
        if {[step $ast $pin $a] != 0} { lappend out $a }
    }
    return $out
}

proc lithe::func::sense_under {func pin assignment} {
    set ast [checked $func $pin [dict keys $assignment]]
    return [lindex {negative_unate none positive_unate} [expr {[step $ast $pin $assignment] + 1}]]
}

# ---- when conditions

proc lithe::func::when_parse {when} {
    set out {}
    foreach lit [literals [parse $when] $when] {
        lassign $lit name value
        if {[dict exists $out $name] && [dict get $out $name] != $value} {
            lithe_error 5209 "when \"$when\" asks for $name both 1 and 0."
        }
        dict set out $name $value
    }
    return $out
}

# The literals {name 0|1} of a conjunction (nested ANDs are still one).
proc lithe::func::literals {ast when} {
    lassign $ast op x
    if {$op eq "var"} { return [list [list $x 1]] }
    if {$op eq "not" && [lindex $x 0] eq "var"} { return [list [list [lindex $x 1] 0]] }
    if {$op eq "and"} {
        set out {}
        foreach y [lrange $ast 1 end] { lappend out {*}[literals $y $when] }
        return $out
    }
    lithe_error 5208 "when \"$when\" is not a conjunction of pins and negated pins."
}

proc lithe::func::when_string {assignment} {
    return [join [lmap {name v} $assignment {expr {$v ? $name : "!$name"}}] &]
}

proc lithe::func::sdf_cond {assignment} {
    return [join [lmap {name v} $assignment {string cat $name " == 1'b" [expr {$v ? 1 : 0}]}] " && "]
}
