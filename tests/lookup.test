package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

# TABLE
# No row is a multiple of another and no column is an offset of another, so a lookup that
# interpolated one axis at a time would miss the expected values.
set index_1 {1 2 4}
set index_2 {10 20 40 80}
set rows {
    {1 3 4 9}
    {2 7 5 6}
    {8 4 10 3}
}

proc near {expected actual} {
    expr {abs($expected - $actual) <= 1e-12 * max(1.0, abs($expected))}
}

# INSIDE THE GRID
test lookup-grid-point {a grid point returns its own value} -body {
    ::suture::liberty::table_lookup $index_1 $index_2 $rows 2 40
} -result 5.0

test lookup-last-grid-point {the last corner of the grid returns its value} -body {
    ::suture::liberty::table_lookup $index_1 $index_2 $rows 4 80
} -result 3.0

test lookup-first-cell {centre of the first cell is the mean of its four corners} -body {
    # (1 + 3 + 2 + 7) / 4
    near 3.25 [::suture::liberty::table_lookup $index_1 $index_2 $rows 1.5 15]
} -result 1

test lookup-last-interval {centre of the last interval of both axes} -body {
    # corners 5, 6, 10, 3 at dx = dy = 0.5
    near 6.0 [::suture::liberty::table_lookup $index_1 $index_2 $rows 3 60]
} -result 1

test lookup-on-row {on a grid row the lookup is linear along index_2} -body {
    # 7 + 0.5 * (5 - 7)
    near 6.0 [::suture::liberty::table_lookup $index_1 $index_2 $rows 2 30]
} -result 1

# OFF THE GRID
test lookup-above-both {above both axes, extrapolated from the last intervals} -body {
    # dx = (5 - 2) / 2 = 1.5, dy = (100 - 40) / 40 = 1.5, corners 5, 6, 10, 3
    # 0.25 * 5 - 0.75 * 10 + 2.25 * 3 - 0.75 * 6 = -4
    near -4.0 [::suture::liberty::table_lookup $index_1 $index_2 $rows 5 100]
} -result 1

test lookup-below-both {below both axes, extrapolated from the first intervals} -body {
    # dx = -1, dy = -0.5, corners 1, 3, 2, 7
    # 3 * 1 - 1.5 * 2 + 0.5 * 7 - 1 * 3 = 0.5
    near 0.5 [::suture::liberty::table_lookup $index_1 $index_2 $rows 0 5]
} -result 1

test lookup-below-above {below index_1 and above index_2} -body {
    # dx = -0.5, dy = 1.25, corners 4, 9, 5, 6
    # -0.375 * 4 + 0.125 * 5 - 0.625 * 6 + 1.875 * 9 = 12.25
    near 12.25 [::suture::liberty::table_lookup $index_1 $index_2 $rows 0.5 90]
} -result 1

# ONE AXIS
test lookup-1d-inside {one-dimensional lookup inside the last interval} -body {
    near 3.5 [::suture::liberty::table_lookup_1d $index_1 {1 3 4} 3]
} -result 1

test lookup-1d-above {one-dimensional lookup above the axis} -body {
    near 4.5 [::suture::liberty::table_lookup_1d $index_1 {1 3 4} 5]
} -result 1

test lookup-1d-below {one-dimensional lookup below the axis} -body {
    near -1.0 [::suture::liberty::table_lookup_1d $index_1 {1 3 4} 0]
} -result 1

test lookup-single-row {a one-row table is constant along index_1} -body {
    list [::suture::liberty::table_lookup {0.5} {10 20} {{2 4}} 7 15] \
        [::suture::liberty::table_lookup {0.5} {10 20} {{2 4}} -7 15]
} -result {3.0 3.0}

# REFINED TABLE
# A grid after index refinement, in ps, with unequal steps on both axes. No two corners of a
# cell are equal.
set refined_1 {10 26.6 70.7 500 1500}
set refined_2 {10 70.7 500 1000 1500}
set refined_rows {
    {20 35 80 140 205}
    {24 38 86 147 211}
    {31 46 95 158 224}
    {62 79 131 196 263}
    {118 137 193 260 330}
}

test lookup-refined-inside {a refined table off the grid in both axes} -body {
    # dx = (41.3 - 26.6) / 44.1 = 1/3, dy = (178.025 - 70.7) / 429.3 = 1/4, corners 38, 86, 46, 95
    # 1/2 * 38 + 1/4 * 46 + 1/12 * 95 + 1/6 * 86 = 52.75
    near 52.75 [::suture::liberty::table_lookup $refined_1 $refined_2 $refined_rows 41.3 178.025]
} -result 1

test lookup-refined-last {a refined table in the last interval of both axes} -body {
    # dx = (1250 - 500) / 1000 = 0.75, dy = (1250 - 1000) / 500 = 0.5, corners 196, 263, 260, 330
    # 0.125 * 196 + 0.375 * 260 + 0.375 * 330 + 0.125 * 263 = 278.625
    near 278.625 [::suture::liberty::table_lookup $refined_1 $refined_2 $refined_rows 1250 1250]
} -result 1

# BAD TABLES
test lookup-ragged {a short row fails} -body {
    ::suture::liberty::table_lookup $index_1 $index_2 {{1 3 4 9} {2 7 5} {8 4 10 3}} 2 40
} -returnCodes error -result {table row 1 has 3 values for 4 points of index_2}

test lookup-long-row {a long row fails} -body {
    ::suture::liberty::table_lookup $index_1 $index_2 {{1 3 4 9} {2 7 5 6 1} {8 4 10 3}} 2 40
} -returnCodes error -result {table row 1 has 5 values for 4 points of index_2}

test lookup-rows-count {fewer rows than index_1 points fails} -body {
    ::suture::liberty::table_lookup $index_1 $index_2 {{1 3 4 9} {2 7 5 6}} 2 40
} -returnCodes error -result {table has 2 rows for 3 points of index_1}

test lookup-equal-index {a repeated index point fails} -body {
    ::suture::liberty::table_lookup {1 2 2} $index_2 $rows 2 40
} -returnCodes error -result {index_1 does not increase: 2 after 2}

test lookup-falling-index {a falling index_2 fails} -body {
    ::suture::liberty::table_lookup $index_1 {10 20 80 40} $rows 2 40
} -returnCodes error -result {index_2 does not increase: 40 after 80}

test lookup-empty-index {an empty index fails} -body {
    ::suture::liberty::table_lookup_1d {} {} 1
} -returnCodes error -result {index_1 is empty}

test lookup-not-a-number {a table value that is not a number fails} -body {
    ::suture::liberty::table_lookup $index_1 $index_2 {{1 3 4 9} {2 7 NaN 6} {8 4 10 3}} 2 40
} -returnCodes error -result {table row 1 holds "NaN", not a number}

test lookup-1d-size {a one-dimensional table with a value missing fails} -body {
    ::suture::liberty::table_lookup_1d $index_1 {1 3} 2
} -returnCodes error -result {table has 2 values for 3 points of index_1}

test lookup-bad-point {a lookup point that is not a number fails} -body {
    ::suture::liberty::table_lookup $index_1 $index_2 $rows 2 fast
} -returnCodes error -result {table lookup: "fast" is not a number}

cleanupTests
