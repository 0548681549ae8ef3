#pragma once

#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>

namespace model {

// Largest value offered and the case it came from, the first on a tie
template <typename Case>
class Worst {
public:
    explicit Worst(std::string name) : name_(std::move(name)) {}

    void offer(double value, const Case& at)
    {
        if (!std::isfinite(value))
            throw std::runtime_error(name_ + ": not a number in a case");
        if (!seen_ || value > value_) {
            value_ = value;
            at_ = at;
        }
        seen_ = true;
    }

    double value() const
    {
        if (!seen_)
            throw std::runtime_error(name_ + ": no case");
        return value_;
    }
    const Case& at() const
    {
        value();
        return at_;
    }

private:
    std::string name_;
    bool seen_ = false;
    double value_ = 0.0;
    Case at_{};
};

// Smallest and largest value offered and the case of each, the first on a tie
template <typename Case>
class Spread {
public:
    explicit Spread(std::string name) : highest_(name), lowest_(std::move(name)) {}

    void offer(double value, const Case& at)
    {
        highest_.offer(value, at);
        lowest_.offer(-value, at);
    }

    double highest() const { return highest_.value(); }
    const Case& highest_at() const { return highest_.at(); }
    double lowest() const { return -lowest_.value(); }
    const Case& lowest_at() const { return lowest_.at(); }

private:
    Worst<Case> highest_;
    Worst<Case> lowest_;
};

}  // namespace model
