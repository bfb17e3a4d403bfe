#!/usr/bin/env bash
# Set-up step tests
set -u
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
chmod 755 "$work"

# stand-ins for apt-get and pip that log each call and refuse it
mkdir -p "$work/bin"
real_python=$(command -v python3) || { fail setup_python "python3 not found"; exit 1; }
cat > "$work/bin/apt-get" <<END
#!/usr/bin/env bash
echo "apt-get \$*" >> "$work/calls"
exit 1
END
cat > "$work/bin/python3" <<END
#!/usr/bin/env bash
if [ "\${1:-}" = -m ] && [ "\${2:-}" = pip ]; then echo "pip \$*" >> "$work/calls"; exit 1; fi
exec "$real_python" "\$@"
END
chmod +x "$work/bin/apt-get" "$work/bin/python3"
stubbed_path="$work/bin:$PATH"

# run the script with the stand-ins, keeping its output and exit code
setup() {
    rm -f "$work/calls"
    PATH=$stubbed_path bash tools/setup.sh "$@" > "$work/out" 2>&1
    code=$?
}
output() { tr '\n' ' ' < "$work/out"; }

echo "test_setup: list parser"
printf '# build packages\n\ndebian make\n  # indented comment\npypi gdstk==1.0.2\npypi gdstk==1.0.2 gdstk\n' > "$work/good.txt"
setup --check "$work/good.txt"
if [ "$code" -eq 0 ] && grep -qx 'setup: all 3 packages of .*good.txt present, nothing to install' "$work/out"; then
    pass setup_good_list
else
    fail setup_good_list "exit $code: $(output)"
fi

# refuse the second line of each list, with a message that names the line and matches a pattern
refuse_lines() {
    local prefix=$1 pattern=$2 shun=$3 label text  # shun: a message that must not appear
    while IFS='|' read -r label text; do
        printf 'debian make\n%s\n' "$text" > "$work/bad.txt"
        setup --check "$work/bad.txt"
        if [ "$code" -ne 0 ] && grep -q "bad.txt:2: $pattern" "$work/out" && { [ -z "$shun" ] || ! grep -q "$shun" "$work/out"; }; then
            pass "${prefix}_$label"
        else
            fail "${prefix}_$label" "'$text' gave exit $code: $(output)"
        fi
    done
}

refuse_lines setup_garbled "" "unknown kind" <<'END'
debian_no_name|debian
debian_two_names|debian make g++
debian_capitals|debian Make
pypi_unpinned|pypi gdstk
pypi_lower_bound|pypi gdstk>=1.0.2
pypi_no_version|pypi gdstk==
pypi_bad_module|pypi gdstk==1.0.2 gd-stk
pypi_extra_field|pypi gdstk==1.0.2 gdstk more
trailing_comment|debian time # for the CPU ledger
END

printf 'debian make\ndebian time\r\n' > "$work/bad.txt"
setup --check "$work/bad.txt"
if [ "$code" -ne 0 ] && grep -q "bad.txt:2: expected" "$work/out"; then
    pass setup_garbled_carriage_return
else
    fail setup_garbled_carriage_return "exit $code: $(output)"
fi

refuse_lines setup_unknown_kind "unknown kind" "" <<'END'
conda|conda numpy
apt|apt make
capitals|Debian make
no_kind|gdstk==1.0.2
END

printf '# nothing\n\n' > "$work/empty.txt"
setup --check "$work/empty.txt"
if [ "$code" -ne 0 ] && grep -q 'names no package' "$work/out"; then pass setup_empty_list; else fail setup_empty_list "exit $code: $(output)"; fi
setup --check "$work/none.txt"
if [ "$code" -ne 0 ] && grep -q 'cannot read' "$work/out"; then pass setup_missing_list; else fail setup_missing_list "exit $code: $(output)"; fi
setup "$work/good.txt" extra
if [ "$code" -eq 2 ]; then pass setup_extra_argument; else fail setup_extra_argument "exit $code: $(output)"; fi

echo "test_setup: what counts as missing"
printf 'debian make\ndebian amity-no-such-package\n' > "$work/list.txt"
setup --check "$work/list.txt"
if [ "$code" -eq 1 ] && grep -qx 'setup: missing Debian package amity-no-such-package' "$work/out" \
    && ! grep -q 'package make' "$work/out" && [ ! -e "$work/calls" ]; then
    pass setup_missing_debian
else
    fail setup_missing_debian "exit $code: $(output)"
fi
printf 'pypi gdstk==0.0.1\n' > "$work/list.txt"
setup --check "$work/list.txt"
if [ "$code" -eq 1 ] && grep -qx 'setup: missing PyPI package gdstk==0.0.1 (version .* is installed)' "$work/out"; then
    pass setup_wrong_version
else
    fail setup_wrong_version "exit $code: $(output)"
fi
printf 'pypi gdstk==1.0.2 amity_no_such_module\n' > "$work/list.txt"
setup --check "$work/list.txt"
if [ "$code" -eq 1 ] && grep -q 'missing PyPI package gdstk==1.0.2 (cannot import amity_no_such_module' "$work/out"; then
    pass setup_not_importable
else
    fail setup_not_importable "exit $code: $(output)"
fi

echo "test_setup: installs that fail"
printf 'debian amity-no-such-package\n' > "$work/list.txt"
if [ "$(id -u)" -eq 0 ]; then
    setup "$work/list.txt"
    if [ "$code" -ne 0 ] && grep -q 'setup: apt-get update failed' "$work/out" && grep -q '^apt-get update' "$work/calls"; then
        pass setup_apt_fails
    else
        fail setup_apt_fails "exit $code: $(output)"
    fi
else
    echo "not root, so apt-get is never reached and setup_needs_root covers the Debian install"
fi

# run as nobody when root, so that apt-get is out of reach either way
cp tools/setup.sh "$work/setup.sh"
chmod 644 "$work/setup.sh" "$work/list.txt"
if [ "$(id -u)" -eq 0 ]; then
    as_user=(setpriv --reuid=65534 --regid=65534 --clear-groups)
else
    as_user=()
fi
rm -f "$work/calls"
PATH=$stubbed_path "${as_user[@]}" bash "$work/setup.sh" "$work/list.txt" > "$work/out" 2>&1
code=$?
if [ "$code" -ne 0 ] && grep -q 'apt-get needs root' "$work/out" && [ ! -e "$work/calls" ]; then
    pass setup_needs_root
else
    fail setup_needs_root "exit $code: $(output)"
fi

printf 'pypi gdstk==0.0.1\n' > "$work/list.txt"
setup "$work/list.txt"
if [ "$code" -ne 0 ] && grep -q 'python3 has no pip' "$work/out" && ! grep -q 'pip install' "$work/calls"; then
    pass setup_pip_fails
else
    fail setup_pip_fails "exit $code: $(output)"
fi

echo "test_setup: the project's list on this machine"
setup --check packages.txt
if [ "$code" -eq 0 ] && grep -q '^setup: all [0-9]* packages of packages.txt present, nothing to install$' "$work/out"; then
    pass setup_project_list_present
else
    fail setup_project_list_present "exit $code: $(output)"
    exit 1
fi
start=$(date +%s%N)
setup packages.txt
elapsed=$((($(date +%s%N) - start) / 1000000))
if [ "$code" -eq 0 ] && [ ! -e "$work/calls" ] && ! grep -q 'installing' "$work/out" && [ "$elapsed" -lt 5000 ]; then
    pass setup_project_list_installs_nothing
else
    fail setup_project_list_installs_nothing "exit $code in $elapsed ms: $(output)"
fi
echo "make setup with nothing to install took $elapsed ms"

[ "$failures" -eq 0 ]
