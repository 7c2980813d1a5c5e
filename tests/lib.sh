# Shared by the shell tests (sourced): run a tool so that its failure is
# never silent. must NAME CMD... runs CMD, passes its output through, and
# when CMD exits non-zero without having printed a FAIL line, prints
# "FAIL NAME: CMD exited N" itself. A script's exit status then does not
# depend on its last command only.
must() {
  _n=$1; shift
  _o=$("$@" 2>&1); _s=$?
  [ -n "$_o" ] && printf '%s\n' "$_o"
  if [ $_s -ne 0 ] && ! printf '%s\n' "$_o" | grep -q '^FAIL '; then
    echo "FAIL $_n: '$*' exited $_s"
  fi
  return $_s
}
