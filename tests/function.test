package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

proc parsed {text} {
    ::suture::liberty::parse_function $text
}

# The function over every assignment of names, the first name as the most significant bit.
proc truth_table {text names} {
    set tree [::suture::liberty::parse_function $text]
    set count [llength $names]
    set bits ""
    for {set row 0} {$row < (1 << $count)} {incr row} {
        set values [dict create]
        set place $count
        foreach name $names {
            incr place -1
            dict set values $name [expr {($row >> $place) & 1}]
        }
        append bits [::suture::liberty::evaluate_function $tree $values]
    }
    return $bits
}

# OPERATORS
test operator-1 {a name alone} -body {
    parsed A
} -result {var A}

test operator-2 {prefix and postfix inversion} -body {
    list [parsed !A] [parsed A']
} -result {{not {var A}} {not {var A}}}

test operator-3 {& and * are AND} -body {
    list [parsed A&B] [parsed A*B]
} -result {{and {var A} {var B}} {and {var A} {var B}}}

test operator-4 {| and + are OR} -body {
    list [parsed A|B] [parsed A+B]
} -result {{or {var A} {var B}} {or {var A} {var B}}}

test operator-5 {^ is XOR} -body {
    parsed A^B
} -result {xor {var A} {var B}}

test operator-6 {parentheses around a name} -body {
    list [parsed (A)] [parsed ((A))]
} -result {{var A} {var A}}

test operator-7 {white space of any kind around operators} -body {
    parsed " A\t&\nB "
} -result {and {var A} {var B}}

# INVERSION CHAINS
test invert-1 {a double postfix inversion stays two nodes} -body {
    parsed A''
} -result {not {not {var A}}}

test invert-2 {a double prefix inversion} -body {
    parsed !!A
} -result {not {not {var A}}}

test invert-3 {postfix inversion of a group} -body {
    parsed (A&B)'
} -result {not {and {var A} {var B}}}

test invert-4 {prefix and postfix on one operand} -body {
    parsed !A'
} -result {not {not {var A}}}

test invert-5 {inversion binds tighter than AND, XOR and OR} -body {
    list [parsed !A&B] [parsed !A^B] [parsed A|B']
} -result {{and {not {var A}} {var B}} {xor {not {var A}} {var B}} {or {var A} {not {var B}}}}

# PRECEDENCE
test precedence-1 {AND before OR with OR first} -body {
    parsed A|B&C
} -result {or {var A} {and {var B} {var C}}}

test precedence-2 {AND before OR with AND first} -body {
    parsed A&B|C
} -result {or {and {var A} {var B}} {var C}}

test precedence-3 {XOR before AND with XOR first} -body {
    parsed A^B&C
} -result {and {xor {var A} {var B}} {var C}}

test precedence-4 {XOR before AND with AND first} -body {
    parsed A&B^C
} -result {and {var A} {xor {var B} {var C}}}

test precedence-5 {XOR before OR in both orders} -body {
    list [parsed A^B|C] [parsed A|B^C]
} -result {{or {xor {var A} {var B}} {var C}} {or {var A} {xor {var B} {var C}}}}

test precedence-6 {the alternative spellings with a postfix inversion} -body {
    parsed A+B*C'
} -result {or {var A} {and {var B} {not {var C}}}}

test precedence-7 {binary operators group from the left} -body {
    list [parsed A&B&C] [parsed A|B|C] [parsed A^B^C]
} -result {{and {and {var A} {var B}} {var C}} {or {or {var A} {var B}} {var C}} {xor {xor {var A} {var B}} {var C}}}

test precedence-8 {parentheses override precedence} -body {
    parsed (A|B)&C
} -result {and {or {var A} {var B}} {var C}}

# JUXTAPOSITION
test juxtapose-1 {operands separated by white space} -body {
    parsed "A B"
} -result {and {var A} {var B}}

test juxtapose-2 {a name before a group and two groups} -body {
    list [parsed A(B)] [parsed (A)(B)]
} -result {{and {var A} {var B}} {and {var A} {var B}}}

test juxtapose-3 {after a postfix inversion, with and without a space} -body {
    list [parsed "A' B"] [parsed A'B]
} -result {{and {not {var A}} {var B}} {and {not {var A}} {var B}}}

test juxtapose-4 {before a prefix inversion} -body {
    parsed "A !B"
} -result {and {var A} {not {var B}}}

test juxtapose-5 {juxtaposition ranks with AND} -body {
    list [parsed "A B|C"] [parsed "A|B C"] [parsed "A B^C"] [parsed "A^B C"]
} -result {{or {and {var A} {var B}} {var C}} {or {var A} {and {var B} {var C}}} {and {var A} {xor {var B} {var C}}} {and {xor {var A} {var B}} {var C}}}

test juxtapose-6 {three juxtaposed operands group from the left} -body {
    parsed "A B C"
} -result {and {and {var A} {var B}} {var C}}

# CONSTANTS AND NAMES
test constant-1 {0 and 1} -body {
    list [parsed 0] [parsed 1] [parsed !0] [parsed A&1]
} -result {{const 0} {const 1} {not {const 0}} {and {var A} {const 1}}}

test constant-2 {a constant beside a name} -body {
    parsed "1 A"
} -result {and {const 1} {var A}}

test name-1 {underscores and digits after the first character} -body {
    list [parsed _A1] [parsed RESET_B] [parsed A1_N]
} -result {{var _A1} {var RESET_B} {var A1_N}}

test name-2 {a bus bit and a bus range are part of the name} -body {
    list [parsed {A[0]}] [parsed {D[3:0]}] [parsed {A[0]&A[12]}]
} -result {{var {A[0]}} {var {D[3:0]}} {and {var {A[0]}} {var {A[12]}}}}

test name-3 {a bus bit before a postfix inversion} -body {
    parsed {A[1]'}
} -result {not {var {A[1]}}}

# ERRORS
test error-1 {unknown operator} -body {
    parsed "A % B"
} -returnCodes error -result {unknown operator "%" at character 3 of "A % B"}

test error-2 {a garbled character after an operator} -body {
    parsed "A & @"
} -returnCodes error -result {unknown operator "@" at character 5 of "A & @"}

test error-3 {a character outside ASCII is shown escaped} -body {
    parsed "A&\u00e9"
} -returnCodes error -result "bad character \"\\u00e9\" at character 3 of \"A&\u00e9\""

test error-4 {a missing closing parenthesis} -body {
    parsed (A&B
} -returnCodes error -result {missing ")" at the end of "(A&B"}

test error-5 {a nested group left open} -body {
    parsed ((A)
} -returnCodes error -result {missing ")" at the end of "((A)"}

test error-6 {a closing parenthesis with no opening one} -body {
    parsed A&B)
} -returnCodes error -result {unexpected ")" at character 4 of "A&B)"}

test error-7 {one closing parenthesis too many} -body {
    parsed (A))
} -returnCodes error -result {unexpected ")" at character 4 of "(A))"}

test error-8 {an operator at the end} -body {
    parsed A&
} -returnCodes error -result {operand expected after "&" at character 2 of "A&"}

test error-9 {the position of a late operator} -body {
    parsed A&B&C|
} -returnCodes error -result {operand expected after "|" at character 6 of "A&B&C|"}

test error-10 {two binary operators in a row} -body {
    parsed A&|B
} -returnCodes error -result {operand expected after "&" at character 2 of "A&|B"}

test error-11 {an operator before a closing parenthesis} -body {
    parsed (A|)
} -returnCodes error -result {operand expected after "|" at character 3 of "(A|)"}

test error-12 {empty parentheses} -body {
    parsed ()
} -returnCodes error -result {operand expected after "(" at character 1 of "()"}

test error-13 {a lone binary operator} -body {
    parsed &
} -returnCodes error -result {operand expected before "&" at character 1 of "&"}

test error-14 {a lone prefix inversion} -body {
    parsed !
} -returnCodes error -result {operand expected after "!" at character 1 of "!"}

test error-15 {a postfix inversion with no operand} -body {
    list [catch {parsed 'A} first] $first [catch {parsed A&'B} second] $second
} -result {1 {operand expected before "'" at character 1 of "'A"} 1 {operand expected after "&" at character 2 of "A&'B"}}

test error-16 {an empty string} -body {
    parsed ""
} -returnCodes error -result {empty function string}

test error-17 {a string of white space only} -body {
    parsed " \t "
} -returnCodes error -result {empty function string}

test error-18 {a constant just past 1} -body {
    parsed A&2
} -returnCodes error -result {bad constant "2" at character 3 of "A&2"}

test error-19 {a name that starts with a digit} -body {
    parsed 1A
} -returnCodes error -result {bad constant "1A" at character 1 of "1A"}

test error-20 {a bus subscript that is not closed} -body {
    parsed {A[0}
} -returnCodes error -result {unterminated bus subscript "[0" at character 2 of "A[0"}

test error-21 {a bus subscript that is not a number} -body {
    parsed {A[x]}
} -returnCodes error -result {bad bus subscript "[x]" at character 2 of "A[x]"}

test error-22 {a bus subscript with one bound past a range} -body {
    parsed {A[3:2:1]}
} -returnCodes error -result {bad bus subscript "[3:2:1]" at character 2 of "A[3:2:1]"}

test error-23 {parse errors carry their own error code} -body {
    catch {parsed A%} message options
    dict get $options -errorcode
} -result {SUTURE FUNCTION}

# VARIABLES
test variables-1 {sorted and unique, in both orders of the text} -body {
    list [::suture::liberty::function_variables [parsed B&A|!B]] \
        [::suture::liberty::function_variables [parsed A&B|!A]]
} -result {{A B} {A B}}

test variables-2 {constants are not variables} -body {
    ::suture::liberty::function_variables [parsed 1&!0]
} -result {}

test variables-3 {bus bits in index order} -body {
    ::suture::liberty::function_variables [parsed {D[10]|D[2]|D[1]}]
} -result {{D[1]} {D[2]} {D[10]}}

test variables-4 {a garbled tree fails} -body {
    ::suture::liberty::function_variables {nand {var A} {var B}}
} -returnCodes error -result {bad function node "nand {var A} {var B}"}

# EVALUATION
test evaluate-1 {each operator over its truth table} -body {
    list [truth_table !A A] [truth_table A' A] [truth_table A&B {A B}] [truth_table "A B" {A B}] \
        [truth_table A|B {A B}] [truth_table A^B {A B}] [truth_table 1 {}] [truth_table 0 {}]
} -result {10 10 0001 0001 0111 0110 1 0}

test evaluate-2 {precedence seen in the values} -body {
    list [truth_table A|B&C {A B C}] [truth_table A^B&C {A B C}] [truth_table A&B^C {A B C}]
} -result {00011111 00010100 00000110}

# Expected tables come from each cell's logic, written out with the first name as the most
# significant bit.
test evaluate-3 {sdfxtp_1 next_state, SCE selects SCD over D} -body {
    truth_table "(D&!SCE) | (SCD&SCE)" {SCE SCD D}
} -result {01010011}

test evaluate-4 {edfxtp_1 next_state, DE selects D over the held IQ} -body {
    truth_table "(D&DE) | (IQ&!DE)" {DE D IQ}
} -result {01010011}

test evaluate-5 {sedfxtp_1 next_state, SCE over DE over the held IQ} -body {
    truth_table "(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)" {SCE SCD DE D IQ}
} -result {01010011010100110000000011111111}

test evaluate-6 {mux2_1 X, S selects A1 over A0} -body {
    truth_table "(A0&!S) | (A1&S)" {S A1 A0}
} -result {01010011}

test evaluate-7 {dlclkp_1 GCLK state function} -body {
    truth_table "(CLK*M0)" {CLK M0}
} -result {0001}

test evaluate-8 {dlxtp_1 enable and data_in, and the Q function} -body {
    list [truth_table GATE GATE] [truth_table D D] [truth_table IQ IQ]
} -result {01 01 01}

test evaluate-9 {dfrtp clear is asserted low} -body {
    truth_table !RESET_B RESET_B
} -result {10}

test evaluate-10 {a sdfxtp_1 when condition holds at exactly one state} -body {
    truth_table "!CLK&D&!SCD&SCE&!Q" {CLK D SCD SCE Q}
} -result {00000000001000000000000000000000}

test evaluate-11 {values the function does not use are ignored} -body {
    ::suture::liberty::evaluate_function [parsed A&B] {A 1 B 1 C 0}
} -result 1

test evaluate-12 {a missing variable fails and names it} -body {
    ::suture::liberty::evaluate_function [parsed "(D&!SCE) | (SCD&SCE)"] {D 1 SCE 1}
} -returnCodes error -result {function variable "SCD" has no value}

test evaluate-13 {a value other than 0 or 1 fails} -body {
    ::suture::liberty::evaluate_function [parsed A&B] {A 1 B 2}
} -returnCodes error -result {function variable "B" has value "2", not 0 or 1}

test evaluate-14 {a garbled tree fails} -body {
    ::suture::liberty::evaluate_function {nand {var A} {var B}} {A 1 B 1}
} -returnCodes error -result {bad function node "nand {var A} {var B}"}

# TEXT
test text-1 {binary nodes in parentheses and ! for inversion} -body {
    list [::suture::liberty::function_text [parsed "A+B*C'"]] \
        [::suture::liberty::function_text [parsed (A&B)']] \
        [::suture::liberty::function_text [parsed {A[0]^1}]]
} -result {(A|(B&!C)) !(A&B) {(A[0]^1)}}

test text-2 {the text of a kit string parses back to the same tree} -body {
    set tree [parsed "(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)"]
    expr {[parsed [::suture::liberty::function_text $tree]] eq $tree}
} -result 1

test text-3 {a garbled tree fails} -body {
    ::suture::liberty::function_text {nor {var A} {var B}}
} -returnCodes error -result {bad function node "nor {var A} {var B}"}

cleanupTests
