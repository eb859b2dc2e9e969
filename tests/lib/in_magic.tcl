# Run one test file inside Magic

if {[catch {source $::env(MAGIC_TEST_FILE)} message]} {
    puts "error in $::env(MAGIC_TEST_FILE): $message"
    exit 1
}
quit -noprompt
