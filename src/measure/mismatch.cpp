#include "measure/mismatch.h"

#include <cctype>
#include <cmath>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

std::uint64_t splitmix(std::uint64_t& state)
{
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

// FNV-1a of the key
std::uint64_t hash(const std::string& text)
{
    std::uint64_t h = 0xcbf29ce484222325ULL;
    for (unsigned char c : text) {
        h ^= c;
        h *= 0x100000001b3ULL;
    }
    return h;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> words(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string word;
    while (in >> word)
        out.push_back(word);
    return out;
}

// Logical lines with continuations joined
std::vector<std::string> logical_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }
    return lines;
}

int fins_of(const std::string& line, const std::string& where)
{
    const std::string text = lower(line);
    if (text.find("delvtrand") != std::string::npos)
        throw std::runtime_error(where + " already has delvtrand");
    const auto at = text.find("nfin=");
    if (at == std::string::npos)
        throw std::runtime_error(where + " has no nfin");
    std::size_t end = at + 5;
    while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end])))
        ++end;
    if (end == at + 5 || (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))))
        throw std::runtime_error(where + " has no whole nfin");
    const int fins = std::stoi(text.substr(at + 5, end - at - 5));
    if (fins < 1)
        throw std::runtime_error(where + " has nfin below 1");
    return fins;
}

}  // namespace

double fixed_gaussian(std::uint64_t seed, const std::string& key)
{
    std::uint64_t state = seed * 0x2545f4914f6cdd1dULL ^ hash(key);
    const double u1 = (static_cast<double>(splitmix(state) >> 11) + 0.5) / 9007199254740992.0;
    const double u2 = static_cast<double>(splitmix(state) >> 11) / 9007199254740992.0;
    return std::sqrt(-2 * std::log(u1)) * std::cos(2 * M_PI * u2);
}

std::vector<MismatchCell> parse_mismatch_cells(const std::string& text)
{
    std::vector<MismatchCell> cells;
    for (const auto& entry : words(text)) {
        MismatchCell cell;
        const auto equals = entry.find('=');
        cell.cell = lower(entry.substr(0, equals));
        if (equals != std::string::npos) {
            std::istringstream copies(entry.substr(equals + 1));
            std::string copy;
            while (std::getline(copies, copy, ','))
                if (!copy.empty())
                    cell.copies.push_back(lower(copy));
            if (cell.copies.empty())
                throw std::runtime_error("no copies named for " + cell.cell);
        }
        if (cell.cell.empty())
            throw std::runtime_error("empty cell in '" + text + "'");
        cells.push_back(cell);
    }
    if (cells.empty())
        throw std::runtime_error("no cells to mismatch");
    return cells;
}

std::string apply_mismatch(const std::string& netlist, std::uint64_t seed, double sigma,
                           const std::vector<MismatchCell>& cells, std::vector<MismatchDevice>& devices)
{
    if (!(sigma >= 0) || !std::isfinite(sigma))
        throw std::runtime_error("sigma must be a finite number of 0 or more");
    std::map<std::string, const MismatchCell*> wanted;
    for (const auto& cell : cells)
        wanted[cell.cell] = &cell;

    // Each subcircuit's body, found by name
    const auto lines = logical_lines(netlist);
    std::map<std::string, std::pair<std::size_t, std::size_t>> bodies;
    std::string open;
    std::size_t start = 0;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        const auto w = words(lines[k]);
        if (w.empty())
            continue;
        const auto first = lower(w[0]);
        if (first == ".subckt" && w.size() > 1) {
            if (!open.empty())
                throw std::runtime_error("subcircuit " + lower(w[1]) + " opens inside " + open);
            open = lower(w[1]);
            start = k;
        } else if (first == ".ends") {
            if (open.empty())
                throw std::runtime_error(".ends without .subckt at line " + std::to_string(k + 1));
            bodies[open] = {start, k};
            open.clear();
        }
    }
    for (const auto& cell : cells)
        if (!bodies.count(cell.cell))
            throw std::runtime_error("cell " + cell.cell + " is not in the netlist");

    // One copy of a body with delvtrand on each FinFET, keyed by the instance path. An instance
    // of a subcircuit defined in the netlist gets its own mismatched copy, named after the path,
    // since one shared definition would give every instance the same draws.
    std::string nested;
    std::function<std::string(const std::string&, const std::string&, const std::string&, int)> mismatched;
    mismatched = [&](const std::string& cell, const std::string& name, const std::string& path, int depth) {
        if (depth > 8)
            throw std::runtime_error("subcircuits nest more than 8 deep under " + path);
        const auto [from, to] = bodies.at(cell);
        std::string out;
        for (std::size_t k = from; k <= to; ++k) {
            std::string line = lines[k];
            const auto w = words(line);
            if (k == from) {
                line = ".subckt " + name;
                for (std::size_t i = 2; i < w.size(); ++i)
                    line += " " + w[i];
            } else if (k == to) {
                line = ".ends " + name;
            } else if (!w.empty() && (w[0][0] == 'N' || w[0][0] == 'n')) {
                const std::string where = path + "." + lower(w[0]);
                const int fins = fins_of(line, where);
                const double shift = sigma / std::sqrt(static_cast<double>(fins)) * fixed_gaussian(seed, where);
                char value[40];
                std::snprintf(value, sizeof value, " delvtrand=%.6e", shift);
                const auto comment = line.find('$');
                if (comment == std::string::npos)
                    line += value;
                else
                    line.insert(comment, std::string(value).substr(1) + " ");
                devices.push_back({name, lower(w[0]), fins, shift});
            } else if (!w.empty() && (w[0][0] == 'X' || w[0][0] == 'x')) {
                const std::string where = path + "." + lower(w[0]);
                const auto comment = line.find('$');
                const auto x = words(line.substr(0, comment));
                std::size_t at = x.size();
                while (at > 1 && (x[at - 1].find('=') != std::string::npos || lower(x[at - 1]) == "params:"))
                    --at;
                if (at < 3)
                    throw std::runtime_error(where + " names no subcircuit");
                const std::string child = lower(x[at - 1]);
                if (!bodies.count(child))
                    throw std::runtime_error(where + " uses subcircuit " + child + ", which is not in the netlist");
                const std::string copy = name + "__" + lower(x[0]);
                nested += mismatched(child, copy, where, depth + 1);
                std::string rebuilt;
                for (std::size_t i = 0; i < x.size(); ++i)
                    rebuilt += (i ? " " : "") + (i == at - 1 ? copy : x[i]);
                if (comment != std::string::npos)
                    rebuilt += " " + line.substr(comment);
                line = rebuilt;
            }
            out += line + "\n";
        }
        return out;
    };

    std::string out;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        bool replaced = false;
        for (const auto& [name, range] : bodies) {
            if (k != range.first || !wanted.count(name) || !wanted.at(name)->copies.empty())
                continue;
            out += mismatched(name, name, name, 0);
            k = range.second;
            replaced = true;
            break;
        }
        if (!replaced)
            out += lines[k] + "\n";
    }
    for (const auto& cell : cells)
        for (const auto& copy : cell.copies)
            out += mismatched(cell.cell, copy, copy, 0);
    return out + nested;
}

}  // namespace measure
