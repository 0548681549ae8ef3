# A parameter of a locked corner, as signoff/girta.limits.toml gives it: corner_param CORNER NAME
corner_param() {
    local value
    value=$(awk -v c="$1" -v p="$2" '
        /^\[\[/ { inside = ($0 == "[[corner]]"); name = "" }
        inside && $1 == "name" { name = $3; gsub(/"/, "", name) }
        inside && name == c && $1 == "params" && match($0, p " *= *[0-9.eE+-]+") {
            v = substr($0, RSTART, RLENGTH); sub(p " *= *", "", v); print v
        }' "$(dirname "${BASH_SOURCE[0]}")/../signoff/girta.limits.toml")
    [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "no corner $1 with $2 in signoff/girta.limits.toml" >&2; return 1; }
    echo "$value"
}
