package require tcltest
::tcltest::configure {*}$argv
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nenmix
namespace import ::tcltest::test ::tcltest::makeFile

test pending-settle-1 {an unlisted case that passes passes} -body {
    nenmix::pending::settle tables id_w_between_vds 1 0 {}
} -result pass

test pending-settle-2 {a listed case that fails is a listed miss} -body {
    nenmix::pending::settle tables id_w_between_vds 0 1 {6.5 %}
} -result {listed miss}

test pending-settle-3 {an unlisted case that fails says why} -body {
    nenmix::pending::settle tables id_w_between_vds 0 0 {6.5 %}
} -result {id_w_between_vds fails: 6.5 %}

test pending-settle-4 {a listed case that passes asks for its row to go} -body {
    nenmix::pending::settle tables id_w_between_vds 1 1 {}
} -result {id_w_between_vds passes, so the row miss:tables:id_w_between_vds must be removed from the pending list}

test pending-misses-1 {only the group's rows are read} -body {
    nenmix::pending::misses [makeFile "miss:core_op:ss_hot  margin\nmiss:tables:id_w_between_vds  6 %\n" pending] tables {id_w_between_vds}
} -result {id_w_between_vds {6 %}}

test pending-misses-2 {a row naming no case of its group fails} -body {
    nenmix::pending::misses [makeFile "miss:tables:nokit  none\n" pending] tables {id_w_between_vds}
} -returnCodes error -match glob -result {*miss:tables:nokit names no case of tables}

test pending-misses-3 {a missing pending list fails} -body {
    nenmix::pending::misses /nonexistent/pending tables {}
} -returnCodes error -result {pending list /nonexistent/pending is missing}

test pending-predictions-1 {only prediction rows are read, by key} -body {
    nenmix::pending::predictions [makeFile "unbuilt:study:prediction  IIP3\nprediction:joined:gain_db:ss_cold  +0.62 dB (10.54 predicted, 7.93 sign-off)\n" pending]
} -result {prediction:joined:gain_db:ss_cold {+0.62 dB (10.54 predicted, 7.93 sign-off)}}

test pending-predictions-2 {a prediction row without a reason fails} -body {
    nenmix::pending::predictions [makeFile "prediction:joined:gain_db:ss_cold\n" pending]
} -returnCodes error -match glob -result {*: prediction:joined:gain_db:ss_cold needs a reason}

test pending-predictions-3 {a missing pending list fails} -body {
    nenmix::pending::predictions /nonexistent/pending
} -returnCodes error -result {pending list /nonexistent/pending is missing}

test pending-unsettled-1 {an unlisted miss, a listed pass and a listed unknown fail; a listed miss and a listed problem do not} -body {
    nenmix::pending::unsettled pending \
        {prediction:a:g:tt listed prediction:a:g:ss listed prediction:a:g:ff listed prediction:a:g:nokit listed} \
        {prediction:a:g:tt miss prediction:a:g:ss pass prediction:a:g:ff problem prediction:a:i:tt miss} \
        {prediction:a:g:tt {+0.6 dB} prediction:a:i:tt {+2.5 %}}
} -result {{prediction:a:i:tt +2.5 %, and pending has no row for it} {prediction:a:g:ss passes, so its row must be removed from pending} {pending: prediction:a:g:nokit names no comparison, figure and corner of compare}}

::tcltest::cleanupTests
